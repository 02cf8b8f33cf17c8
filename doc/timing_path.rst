Timing path on the schematic
============================

The path from a line output to a switch gate was rebuilt on the schematic. Each slot has one converter, an NMOS
pair with a PMOS mirror followed by a PMOS common source referred to VDD, whose CMOS node Y drives X through two
inversions and XB through one. The P chain of a slot starts with a NAND2 of X and its enable, the N chain with a
NOR2 of XB and its complementary enable, both with the same 6 um stack. Chains that close a switch have five
inversions and chains that open one have four. Every timed PMOS is standard Vt and sits on a gated rail.

The sizes were set on a chain bench kept outside the project: an ideal 50 ps ramp on Y drives eight copies of
the converter's output stages, the sixteen chains and the tap array, from ideal supplies, with OUT at VDD/2 and
VGN and VGP fixed. At tt every path was brought to 195 ps from Y (210 ps for slot 4), with its pull-down and
pull-up halves within about 2 ps of each other. The sizes are in spice/tap_driver.json, and spice/tap_driver.py
writes the netlist from them (a unit test holds the committed netlist to the generator's output).

Delays from Y
-------------

Delay from Y to each switch gate (50 % points, ps) and the difference between the P and N paths of each slot,
from that chain bench at the five corners, with the present sizes. The static enable device of each first stage
is 18 um, three times the 6 um device that X or XB drives, so that the stack acts as one device. With 6 um
enables the closing paths parted by up to 10.5 ps at ss_cold and 6.1 ps at ff_hot (previous table, same bench),
because the stacked PMOS of a NOR2 slows more than the stacked NMOS of a NAND2 at low supply and cold.

========  =====  =======  ======  ======  ======
slot      tt     ss_cold  ff_hot  sf_hot  fs_hot
========  =====  =======  ======  ======  ======
1 P - N   0.4    1.5      2.1     0.0     1.2
2 P - N   -0.4   -0.5     3.6     0.1     0.0
3 P - N   -0.9   -0.7     0.5     -1.6    0.1
4 P - N   -1.7   -22.5    10.1    -1.6    0.4
5 P - N   -0.6   -1.1     1.8     -0.5    0.7
6 P - N   -1.0   -18.2    12.7    -1.2    2.1
7 P - N   -0.7   -19.3    10.7    -0.4    1.1
8 P - N   -0.6   -17.7    12.3    -0.9    2.4
========  =====  =======  ======  ======  ======

The closing paths now track within 3.6 ps over the corners. The opening paths do not: the P opening paths
(four stages of about equal delay into a P switch that is turning off) speed up by about 18 ps against their N
mirrors at ss_cold and slow by about 12 ps at ff_hot, and they follow the supply and temperature, not the P/N
ratio (sf_hot and fs_hot stay within 2.4 ps). Moving the N opening path's NOR2 delay into its third stage, so that
its stages are alike, changed this by under 3 ps (chain bench, not kept). The N closing gates still rise
through 59 to 61 ps edges at tt (85 ps at ss_cold). Sizing their last stages for 35 ps edges (chain bench) made the
negative pulse wider, not narrower: the pulse bench at tt read 3.04 GHz at worst against 3.18 GHz (design
failure notes), so that sizing was not kept.

Steps bench
-----------

The steps bench runs pulse_core with clkbuf and bias, OUT held at VDD/2, and one pulse of each polarity.
Figures from the CI run on b3f6d9f (``bash .ci/run`` in a fresh clone; pulse_core on its schematic, clkbuf and
bias from their extractions). ``step_skew_ps`` compares the 50 % points of the current steps,
``spacing_error_ps`` the spacing of the current steps with that of the line outputs that start them.

=======  ==========  =========  ==========  ============  ================  ============
corner   step_skew   xskew      x_edge      gate_edge     spacing_error     vdd_droop
=======  ==========  =========  ==========  ============  ================  ============
tt       26.1 ps     13.1 ps    79 ps       68 ps         24.4 ps           127 mV
ss_cold  34.2 ps     4.3 ps     96 ps       92 ps         37.3 ps           80 mV
ff_hot   49.9 ps     14.2 ps    69 ps       96 ps         25.0 ps           126 mV
sf_hot   30.1 ps     13.8 ps    96 ps       115 ps        29.5 ps           81 mV
fs_hot   24.9 ps     24.4 ps    93 ps       72 ps         18.0 ps           76 mV
=======  ==========  =========  ==========  ============  ================  ============

None of the plan's budgets for these figures is met: X and XB within 0.5 ps, their edges within 80 ps at
ss_cold, gate edges within 30 ps at tt, spacing within 3 ps of the line's, droop within 40 mV. The worst gate
edges are the N closing edges. The droop figure is the deepest point on VDD inside the package within 5 ns of the
edge, most of it a ringing at a few GHz while the gated rails draw their charge. The earlier table of this note
(every cell on its schematic, 6 um enables, 10 ps steps) read 15.8 ps of step skew at tt and 81 mV of droop;
the runs differ in the chains, the view of clkbuf and bias and the time step, and were not taken apart.

Where the negative pulse loses its second lobe
----------------------------------------------

A copy of the steps bench with the tap nodes saved (``signoff sim`` at ss_cold, schematic, present chains) shows
why the negative pulse at ss_cold has almost no P group B lobe (0.8 mA against 5 mA for the N group A lobe, with
OUT held at mid-supply). In that pulse the converter outputs X1 to X8 cross at 716, 773, 805, 834, 862, 890, 919
and 945 ps after the CLK edge, so the first slot is 28 ps early against the line's 29 ps slot, and the switch
gates cross at 931, 990, 1018 and 1086 ps (N group A) and 1070, 1091, 1118 and 1144 ps (P group B). The N group
A switch therefore opens 16 ps after the P group B switch has closed, and the P branches of group B open 20, 47
and 74 ps after it, against 29, 57 and 83 ps on the line. The two groups conduct against each other at the start
of the second lobe, and the P branches open before the P group switch is fully on. The slot-4 chain is the slow
one: its N opening chain takes 305 ps from Y at ss_cold against 270 to 283 ps for the others (chain bench above);
it is held to 210 ps at tt because its NOR2 stage cannot drive the larger second stage of the 90 um group switch
faster (retiming it to 195 ps left 207 ps after 16 steps of the chain bench, not kept).
