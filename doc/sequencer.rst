Sequencer verification and flow
===============================

Reference model and self-checking bench
---------------------------------------

``kutpulse/sequencer_model.py`` is an event-driven model of the sequencer written from the Sequencer section of
the architecture: the two-stage PD synchroniser with its set, the clock gate of the falling-edge registers, the
mask count loaded at the first gated falling edge after the synchroniser clears, the bias hold that keeps
bias_en up for one more falling edge after the tap register clears, and the clear of the wake, tap and polarity
registers while bias_en is low. tap_en is the tap register itself, so PD acts on the taps only at a falling
edge. Its unit tests (``tests/test_sequencer_model.py``) hold it to the table of events in the architecture,
except that PD raised while CLK is low lets the next rising edge send its pulse (PD against CLK, below).

``rtl/bench/test_sequencer.py`` is a cocotb bench on Icarus. Every change of an input goes to the RTL and to the
model, and 1 ps later every output of the RTL is compared with the model's. Beside that comparison it checks
three rules on the RTL alone: bias_en rises only at a rising CLK edge and falls only at a falling one, tap_en
moves only at a falling edge, and bias_en never falls while tap_en is high or within one period of tap_en
falling. The stimulus is

- the named cases: MASK = 0 to 7, PD released 0.1 ns after a rising edge, PD raised 1 ns before a rising edge
  (CLK low) and 0.3 ns after one (CLK high), POL moving 0.2 ns after every edge;
- PD raised again 0.1, 5, 24, 26 and 49 ns after the rising edge at which bias_en comes up, and 2, 20 and 30 ns
  after its own release (aborted wakes);
- PD raised 0.2 to 2.4 ns before a rising edge in steps of 0.2 ns, with MASK = 0 so that the taps are enabled;
- 400 fixed-seed random sequences (seed 20261224): PD released and raised at any phase, awake for 0 to 13 cycles,
  MASK and POL changed at random times.

``python3 -m kutpulse.sequencer_bench`` (the command bench ``sequencer`` of ``signoff/kutpulse.toml``, and
``make sequencer``) runs it and prints ``failures``. On the present RTL it makes 15690 comparisons over 4752 CLK
cycles and finds no failure (``make sequencer``).

The planted fault ``mask_count_off_by_one`` (``tests/faults/mask_count_off_by_one.patch``) loads the count one too
high at the wake. On a copy of the present project with the patch applied, the bench reported 944 failures and
512 wrong wakes; the sign-off applies the same patch to a copy.

Reset
-----

The second test of the same bench starts Icarus from power-up, with every register unknown, PD high and CLK
running, and counts the outputs still unknown 1 ns before the fourth rising edge (``unknown_outputs``, row
sequencer_reset): none. tap_en and pol_q are known (low) from the first falling edge (35 ns) and bias_en (low)
from the second falling edge (85 ns), once the synchroniser is set and the bias hold has been clocked twice.
Before those edges they are unknown in the RTL, which is why PD must stay high with CLK running for three cycles
from power-up.

Icarus starts every register at X, which the clock gate turns into falling-edge clocks that clear the
registers, so the reset test alone cannot show a power-up state that PD fails to reset. The third test of the
bench, ``test_powerup``, therefore deposits every power-up state as 0 or 1 values into the second synchroniser
stage, bias_q, awake, tap_q, the three count bits, pol_q and the clock gate's latch (512 states, with CLK low
and PD high, which sets the first stage). It holds PD for three rising edges, releases it 1 ns after the third
with MASK = 4 and POL = 1, and counts the wakes that do not mask exactly four rising edges after bias_en rises
and then send a pulse (``wrong_wakes``, row sequencer_powerup). bias_en low clears the wake, tap and polarity
registers at once, so a state whose bias_q is low, which closes the clock gate at the first rising edge in PD,
is cleared all the same. ``make sequencer`` on the present RTL reads no wrong wake.

PD against CLK
--------------

tap_en is the tap register itself and moves only just after a falling edge, so the enables of the core settle
half a period before any slot fires. PD reaches the tap register through the first synchroniser stage, which it
sets at once, and is therefore sampled at the falling edge, as POL is. The setup of PD at that edge was measured
with the PD setup bench (``benches/pd_setup.sp``): the routed sequencer as kit cells with estimated loads, CLK
and PD through 50 ohm, PD raised from 0.2 ns after to 1.6 ns before a falling edge in steps of 0.1 ns, and
TAP_EN read 5 ns after that edge. The table gives the shortest lead from which every longer one cleared TAP_EN
at that edge.

=======  ===================================
corner   setup of PD at the falling edge, ns
=======  ===================================
tt       0.2
ss_cold  0.4
ff_hot   0.2
sf_hot   0.3
fs_hot   0.3
=======  ===================================

PD raised at least 0.4 ns before a falling edge therefore stops the pulse of the next rising edge at every
corner, which is a lead of 25.4 ns over that rising edge at 20 MHz. PD raised later, while CLK is low, lets the
next rising edge send its whole pulse and stops the edges after it. Raised while CLK is high, it lets the pulse
in flight finish and stops the next edge.

The race bench (``benches/race.sp``, rows pd_race_whole and pd_race_idle) runs the whole circuit with the routed
sequencer as kit cells, clkbuf and bias extracted and pulse_core from its schematic, with the package and port
network of the other benches and MASK = 0. It wakes three times, sends two pulses and raises PD 0.5, 0.8 and
1.2 ns before the third rising edge, with POL = 1, 0 and 1. Every rising edge from a PD rise to the next release
must send a whole pulse (each lobe within 10 % of the pulse of the edge before) or none (the port within 30 mV
of idle), and the port must stay within 30 mV of idle from 5 ns after the last pulse that PD lets through. On
the sequencer with the PD latch the bench at tt read a partial pulse with PD 0.5 ns ahead. ``make pd-sweep``
runs copies of the race bench with PD 0.2 to 2.4 ns ahead in steps of 0.2 ns, and the PD setup bench, at every
corner. On the present circuit (both parts of ``python3 -m kutpulse.pd_sweep``, run separately) the edge after
PD sent a whole pulse and the edge after it nothing at every lead and corner. The port stayed within these
figures of idle through the sleep:

=======  =======================  ===================
corner   edges after the PD rise  sleep excursion, mV
=======  =======================  ===================
tt       whole, none              14.8
ss_cold  whole, none              10.9
ff_hot   whole, none              19.6
sf_hot   whole, none              7.9
fs_hot   whole, none              10.7
=======  =======================  ===================

At power-up the tap register holds whatever state it powers up in until the first gated falling edge or until
bias_en falls. The power-up test counts the first rising edges at which bias_en and tap_en were both high while
PD was high: 192 of the 512 states, all of them at the first rising edge, which comes before the first falling
edge in that test. A pulse can therefore leave at the first rising edge after power-up, before the reset has run.

Flow
----

``python3 -m kutpulse.flow`` (the command bench ``flow``, and ``make flow``) runs the kit's stock OpenROAD flow
(ORFS, sky130_fd_sc_hd) on ``flow/config.mk`` and ``flow/constraint.sdc``: 20 MHz CLK, inputs and outputs at
20 % of the period, 0.25 ns of clock uncertainty, a 5 % derate, and the corners ss, -40 C, 1.60 V and ff, -40 C,
1.95 V. It then reads the routed database with both Liberty files and the extracted SPEF in OpenROAD
(``flow/report.tcl``) and prints the worst setup and hold slack over the two corners, and the routing DRC and
antenna violations.

Figures of ``python3 -m kutpulse.flow`` (about a minute) on the present RTL: setup_slack_ns 0,
hold_slack_ns 0.092 (fast corner; 0.906 at the slow one), violations 0; 56 cells, among them 9 flip-flops, the
clock gate's latch and 12 clock buffers. The setup figure is 0 because the worst path ends at the clock gate's latch, which
borrows time from its open phase (1.14 ns in the first flow run on the sequencer), and OpenSTA reports a
borrowing path as met at zero slack; the clock-gating check at the gate's output had 22.6 ns of slack at the
slow corner in that run (OpenSTA report on its routed database).

The first run let the tree builder choose its buffers and it built the tree of eleven registers from eleven
clkbuf_8. The standby bench at ff_hot, with that netlist as kit cells, read 13.3 uA while CLK ran in power-down
against 2.8 uA with CLK stopped: the tree's switching current, about ten times the logic's budget of 3 uA in the
architecture. The flow now builds the tree from clkbuf_1 in one cluster.

Kit cells in the standby bench
------------------------------

``flow/cells_spice.py`` writes the routed netlist as a subcircuit of kit cells, ``spice/sequencer_cells.spice``,
with the same pins and output buffers as the d_cosim view. It is committed with its generator (``make
sequencer-cells`` rewrites it after a flow run). The standby bench includes it in place of the d_cosim view, so
its supply current counts the logic's leakage and the clock gate.
