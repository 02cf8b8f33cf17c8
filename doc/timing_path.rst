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
pull-up halves within about 3 ps of each other.

Delays from Y
-------------

Delay from Y to each switch gate (50 % points, ps) and the difference between the P and N paths of each slot,
from that chain bench at the five corners, with the re-arm ramps before their last change. The N closing gates rise through the weaker stacked NOR2 and have the
slowest edges (57 ps at tt, 83 ps at ss_cold).

========  =====  =======  ======  ======  ======
slot      tt     ss_cold  ff_hot  sf_hot  fs_hot
========  =====  =======  ======  ======  ======
1 P - N   -2.7   -9.1     1.9     -1.6    -0.7
2 P - N   -1.7   -7.8     6.0     0.4     0.4
3 P - N   -3.5   -10.5    0.8     -3.1    -1.4
4 P - N   2.9    -23.9    18.3    5.8     9.1
5 P - N   -0.4   -6.6     5.2     1.3     2.7
6 P - N   -0.3   -23.9    16.9    1.4     5.3
7 P - N   -0.2   -25.8    15.1    1.9     4.6
8 P - N   -0.7   -25.0    16.9    1.3     4.7
========  =====  =======  ======  ======  ======

The closing paths track within 10 ps over the corners. The opening paths do not: their N chain is a slow
stacked NOR2 followed by fast stages, and their P chain has four stages of about equal delay, so the two move
apart with supply and temperature (ss_cold and ff_hot) although they follow the P/N ratio (sf_hot and fs_hot).
Making the opening paths alike in their stage delays is the next step for the step_skew row.

Steps bench
-----------

The steps bench runs pulse_core with clkbuf and bias, OUT held at VDD/2, and one pulse of each polarity.
Figures from ``signoff sim signoff/kutpulse.toml steps --schematic`` at each corner, every cell on its schematic,
on the netlist before its last change (slower re-arm ramps of the holding pairs, nothing at the firing edges).
``step_skew_ps`` compares the 50 % points of the current steps, ``spacing_error_ps`` the spacing of the current
steps with that of the line outputs that start them.

=======  ==========  =========  ==========  ============  ================  ============
corner   step_skew   xskew      x_edge      gate_edge     spacing_error     vdd_droop
=======  ==========  =========  ==========  ============  ================  ============
tt       15.8 ps     10.5 ps    77 ps       68 ps         20.2 ps           81 mV
ss_cold  35.7 ps     3.3 ps     94 ps       96 ps         29.1 ps           41 mV
ff_hot   55.9 ps     12.8 ps    69 ps       95 ps         24.4 ps           106 mV
sf_hot   42.3 ps     10.5 ps    90 ps       114 ps        28.5 ps           60 mV
fs_hot   37.8 ps     22.0 ps    94 ps       92 ps         29.8 ps           58 mV
=======  ==========  =========  ==========  ============  ================  ============

None of the plan's budgets for these figures is met yet: X and XB within 0.5 ps, their edges within 80 ps at
ss_cold, gate edges within 30 ps at tt, spacing within 3 ps of the line's, droop within 40 mV. The worst gate
edges are the N closing edges. The current steps are farther apart than the gate edges of the chain bench,
because the P and N branches answer their gates differently, which is the tap study that comes next. The droop
figure is the deepest point on VDD inside the package within 5 ns of the edge, most of it a ringing at a few
GHz while the gated rails draw their charge. pulse_core is not drawn yet, so none of these figures comes from an
extraction.
