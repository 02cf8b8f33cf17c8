# kutpulse

kutpulse is an impulse-radio UWB transmitter hard macro in SKY130 for a wireless sensor-tag chip. On each
rising edge of its 20 MHz pulse clock it puts a BPSK Gaussian monocycle on a 50 ohm antenna port, centred near
4 GHz, and it sleeps and wakes through its own sequencer without disturbing that port.

The output stage is a slope-weighted tap array. Eight slots of an eight-stage MCML delay line each switch
one tap pair, so the port current is a staircase that follows the slope of the target monocycle. Each side (P
and N) has two groups of three weighted branches. A branch is a current device at OUT, whose gate sits at vgn
or vgp from a replica of the bench current, in series with its own branch switch. The three branch switches of
a group reach the tap rail through one group switch, and the group switches are the taps of slots 4 and 5. A
positive pulse closes the P branches of group A in slots 1 to 3, opens the P group switch A in slot 4, closes the
N group switch B in slot 5 and opens the N branches of group B in slots 6 to 8. A negative pulse does the same
with the sides swapped. The staircase therefore returns to zero by itself, no current is ever cut against
another, and the falling CLK edge re-arms every switch while no branch conducts.

```
            +---------+ CKP/CKN +----------------------+ D1..D8 +----------------------+ GN1..8 +--------------+
 CLK ------>| clkbuf  |-------->| delay_line (8 MCML)  |------->| converters x8        |------->| tap_array    |--> OUT
            +---------+         +----------------------+        | driver chains x16    | GP1..8 | 2 groups a   |
                 ^ BIAS_EN          ^ VBN VBP                   | enable_latch         |        | side, 8/16/6 |
 IBIAS --> +-------------------------+                          +----------------------+        +--------------+
           | bias (mirrors, replica  |                            ^ TAP_EN POL_Q                  ^ VGN VGP
           | loop, tap replicas,     |----------------------------|-------------------------------+
           | start-up boost)         |                  +-----------------------------+
           +-------------------------+                  | sequencer (SystemVerilog)   |<-- PD MASK[2:0] POL CLK
                 ^ BIAS_EN -------------------------------+-----------------------------+
```

## Blocks

| block | file | what it does |
|---|---|---|
| clkbuf | spice/clkbuf.spice | CLK pin to the complementary pair that starts the delay line, held low while BIAS_EN is low |
| bias | spice/bias.spice | IBIAS diode and mirrors, a replica half-stage and OTA that set the MCML swing through VBP, the N and P tap replicas (current device under two switches) that set VGN and VGP, and a start-up boost that settles every bias net within 50 ns of BIAS_EN |
| delay_line | spice/delay_line.spice, spice/mcml_stage.spice | eight MCML buffers of 260 uA, twice the bias replica, each output loaded by the next stage, one converter and an estimated 8 fF of wiring; the eighth drives a dummy stage input |
| converter | spice/converter.spice | MCML to CMOS, one per slot: an NMOS pair with a PMOS mirror, a PMOS common source referred to VDD, and complementary outputs X and XB aligned by a cross-coupled pair |
| tap_driver | spice/tap_driver.spice, written by spice/tap_driver.py from spice/tap_driver.json | sixteen chains, one per slot and side. A P chain starts with a NAND2 of X and its enable, an N chain with a NOR2 of XB and its complementary enable, the same 6 um input device in both and an 18 um static enable device. Chains that close a switch have five inversions and chains that open one have four, sized to their own switch with the pull-down and pull-up halves of the whole path from the converter balanced at tt. The branches of group B and the group A switches are held by a pair whose gate-side device ramps on over nanoseconds at re-arm |
| enable_latch | spice/enable_latch.spice | latches TAP_EN and POL_Q into the P and N enables while CKP and slot 8 are both low, so an enable changes only when every group is armed |
| tap_array | spice/tap_array.spice | per side group A (8, 16, 6 fingers) and group B (6, 16, 8 fingers), each under a 30-finger group switch. N fingers are 3 um; a P finger is an 8 um current device under 9 um switches. No switch gate is padded |
| decap | spice/decap.spice | 61 pF on the tap rails with a damping branch of 29 pF and 4 ohm, 10.8 pF from VGN to VSSTX and 18 pF from VGP to VDDTX, 77 pF on VDD with 14 pF and 4 ohm of damping, 52 pF on VDDG and 97 pF on VDDTXG |
| sequencer | rtl/sequencer.sv; spice/sequencer_cells.spice (routed netlist as kit cells, for the standby and race benches) | PD synchroniser, mask count, tap_en and pol_q on the falling edge and cleared while bias_en is low, bias_en up at a rising edge and down one period after the tap register clears |

A standard-Vt PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C (one device in ngspice with the kit's models). Every
untimed PMOS that is off in power-down is high-Vt. The timed PMOS of the converters and chains are standard Vt, so
that the P and N halves of a path follow each other over the corners, and they sit on two gated rails (VDDG for
the core stages, VDDTXG for the last stages) whose high-Vt headers are off in power-down. `doc/failures.rst` records each design failure
met, with its cause and fix, and `doc/design_review.rst` the review of the plan and of its amendments.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.62 to 1.98 V, -40 to 125 C |
| VDDTX, VSSTX | supply | tap array and the drivers' last stages, same voltage |
| CLK | input | 20 MHz pulse clock, 100 ps edges through 50 ohm. Must run three cycles after PD rises and at power-up |
| POL | input | 1 gives a positive monocycle. Sampled at the falling CLK edge before the rising edge that sends it |
| PD | input | power-down, active high, also the sequencer's reset. It is sampled at the falling CLK edge, as POL is. Raised at least 0.4 ns before a falling edge (ss_cold, the worst corner), it stops the next rising edge from sending a pulse, a lead of 25.4 ns over that rising edge. Raised later, while CLK is low, it lets that rising edge send its whole pulse and stops the edges after it. Raised while CLK is high, it lets the pulse in flight finish and stops the next edge. At power-up, the first rising edge can send one pulse before the first falling edge clears the tap register |
| MASK[2:0] | input | number of rising edges masked after the bias comes up. 4 or more gives settled pulses |
| IBIAS | input | 20 uA into the pin |
| OUT | output | antenna port, held at VDD/2 by an off-chip 22 nH choke and AC-coupled to 50 ohm |

## Results

pulse_core is not drawn for its rebuilt timing path yet, so every transistor figure below comes from its
schematic, with clkbuf and bias from their extractions. The table is the whole CI run on d128691 (`bash .ci/run`
in a fresh clone with an empty HOME, 30.7 minutes on 8 cores), which ended SIGNOFF OPEN for both configurations
with its two planted faults caught. Rows marked `make pd-sweep` or `make sequencer` come from those targets, run
outside CI on the same circuit. Pending rows give their reason in `signoff/pending`.

| row | limit | range over the corners | tt | status |
|---|---|---|---|---|
| output_swing | at least 300 mV | 262.2 to 569.3 mV, worst ss_cold | 444 to 459 mV | pending |
| spectral_peak | 3.2 to 4.8 GHz | 2.28 to 3.82 GHz, worst ss_cold | 3.18 to 3.82 GHz | pending |
| polarity_mirror | at most 10 % | 12.5 to 102.4 %, worst ff_hot | 24.4 % | pending |
| polarity_mirror_mismatch | at most 10 % | 17.1 to 44.6 % over 8 samples at tt | | pending |
| function | 4 of 4 | 4 | 4 | met |
| release_tail (own) | at most 30 mV | 6.9 to 23.2 mV, worst ss_cold | | met |
| wake_time, wake_amplitude, wake_idle | 400 ns, 10 %, 30 mV | 350.96 ns, 1.48 %, 2.9 mV at worst | | met |
| sleep_idle, sleep_idle_clock_low | at most 30 mV | 15.7 mV at worst for each, ff_hot (sleep_idle_clock_low is read after the pulse of the edge that follows PD) | | met |
| mask0_swing | at least 150 mV | 261.6 mV at worst, ss_cold | | met |
| mask0_mirror | at most 10 % | 11.2 to 83.4 % | | pending |
| powerdown_current | at most 15 uA at ff_hot | 5.31 uA with CLK running and 2.75 uA with CLK stopped, the routed sequencer as kit cells | | met |
| pd_race_whole (own) | 0 partial pulses | 0 at every corner with PD 0.5, 0.8 and 1.2 ns ahead of a rising edge, and 0.2 to 2.4 ns (`make pd-sweep`) | 0 | met |
| pd_race_idle (own) | at most 30 mV | 7.0 to 19.6 mV, worst ff_hot | 14.8 mV | met |
| average_power | at most 7 mW at tt | 6.82 mW | 6.82 mW | met |
| loop_stability | at least 60 deg | 76.7 deg at worst, sf_hot | | met |
| bias_startup | at most 200 ns | 46.2 to 60.7 ns | | met |
| bias_startup_fast | at most 50 ns | 46.2 to 60.7 ns, worst ss_cold | | pending |
| step_skew (own) | at most 1.5 ps | 24.9 to 49.9 ps; 12.7 to 57.7 ps over 8 samples | 26.1 ps | pending |
| sequencer_bench | 0 failures | 0 in 15690 comparisons (cocotb on Icarus, `make sequencer`) | | met |
| sequencer_reset | 0 unknown outputs | 0 | | met |
| sequencer_powerup (own) | 0 wrong wakes | 0 of 512 power-up states | | met |
| sequencer_setup, sequencer_hold | at least 0 ns | 0 (a borrowing latch) and 0.092 ns, slow and fast corners | | met |
| sequencer_route | 0 violations | 0 | | met |
| model_agreement | at most 5 % | model not built | | pending |

`doc/timing_path.rst` gives the figures of the timing path at every corner and traces the weak second lobe of the
negative pulse at ss_cold, `doc/sequencer.rst` the sequencer's bench, reset test, PD timing and flow, and
`doc/ci.rst` the time of the CI runs. `doc/pulse.png` and `doc/pulse_ss_cold.png` show the pulse pair and its
spectrum at tt and ss_cold from the pulse bench of the CI run on 9b9cead, whose pulse figures are within 1 mV and
0.02 GHz of those above.

clkbuf and bias are drawn, DRC clean in the kit's KLayout deck and in Magic's full rules, and match their
schematics in LVS (`signoff run signoff/pulse_core.toml`, in the CI run on d128691); `doc/clkbuf.png` and
`doc/bias.png` show them. `make crossings` and `make package` run outside CI; their results in
`doc/crossings.rst` and `doc/package.rst` are from runs before the present circuit. At ss_cold_low the present
circuit fails: it sends no pulse.

## Use

Two commands set everything up on a fresh machine and run it:

- `make pulse` builds the sequencer, runs the whole circuit at tt through the pulse bench and writes
  `doc/pulse.png` (the pulse pair and its spectrum).
- `make test` runs the unit tests and then `signoff run` whole on each configuration in `signoff/`, side by
  side, after building the sequencer and the layouts of clkbuf and bias.

Both create a Python virtual environment in `.venv` from `requirements.txt`. CI runs `bash .ci/run`, which
calls `make test` and prints `signoff/pending`.

`make sequencer` and `make flow` run the sequencer's bench and flow alone, and `make sequencer-cells` rewrites
`spice/sequencer_cells.spice` from a flow run. Three more targets are run outside CI:

- `make crossings` runs the startup, steps, wake, sleep and mask0 benches once at each of five crossings
  outside the locked corners, declared in `signoff/crossings/kutpulse_crossings.toml`, and prints every figure
  and row. The note Crossings outside the corners, among the design notes, records its results.
- `make package` runs the pulse bench at tt with zero pin inductance and with 50 fF and 200 fF of pad
  capacitance, against the default package, and prints the pulse figures of each case. The note Package and
  pad records its results.
- `make pd-sweep` runs the race bench with PD raised 0.2 to 2.4 ns before a rising edge, and the PD setup bench
  (the routed sequencer alone, PD raised 0.2 ns after to 1.6 ns before a falling edge), at every corner, as
  declared in `signoff/pd_sweep/kutpulse_pd_sweep.toml`. It prints the outcome of every edge after each PD rise
  and the setup of PD at the falling edge. The sequencer notes record its results.

All three fail when a run crashes, times out or prints no figures.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. `signoff run` judges the specification's rows at every corner and prints a verdict on its last line.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which gives the reason for each row and each part that is not built yet.

The specification's rows are locked in `signoff/kutpulse.limits.toml`, a copy of the locked file that nobody
in the project edits. `signoff/kutpulse.toml` adds the cells, the benches and the project's own rows.
`signoff/pulse_core.toml` checks the drawn cells (DRC, LVS, extraction) and holds the step_skew row on
pulse_core alone. pulse_core itself is not drawn for its present converter and chains, so it is noted there and
runs from its schematic everywhere. `signoff/kutpulse.toml` carries two planted faults, patches in `tests/faults/` that signoff
applies to a copy of the project: a driver header on the wrong enable (caught by the standby bench) and a mask
count one too high (caught by the sequencer bench). The layout fault returns with the drawn core, and the circuit
fault that moves a figure of the model with the model.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; `kutpulse.spice` connects the leaf cells clkbuf, bias and pulse_core |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper, and its cocotb bench in rtl/bench/ |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer, its timing report and the script that writes the routed netlist as kit cells |
| benches/ | plain ngspice decks run by `signoff` |
| kutpulse/ | measurement code for the benches' post scripts, the sequencer's reference model and the runners of its bench and flow, the plotting script and the runners of `make crossings`, `make package` and `make pd-sweep` |
| tests/ | unit tests of the measurement code and of the netlists' junction areas; planted faults in tests/faults/ |
| layout/ | the klayout.db scripts that draw clkbuf and bias, and the script of the previous pulse_core, which the present schematic has outgrown |
| doc/ | design review, design failures, layout notes, notes on the crossings and the package, and plots |
