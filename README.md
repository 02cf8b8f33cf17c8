# kutpulse

kutpulse is an impulse-radio UWB transmitter hard macro in SKY130 for a wireless sensor-tag chip. On each
rising edge of its 20 MHz pulse clock it puts a BPSK Gaussian monocycle on a 50 ohm antenna port, centred near
4 GHz, and it sleeps and wakes through its own sequencer without disturbing that port.

The output stage is a slope-weighted tap array. Eight push-pull tap pairs fire in turn, one per slot of an
eight-stage MCML delay line, so the port current is a staircase that follows the slope of the target
monocycle. Each tap is a switched current source whose static gate comes from a replica of the bench bias
current, so a negative pulse mirrors a positive one. A release stage turns every tap off after the last step.

```
            +---------+ CKP/CKN +---------------------------+ D1..D9 +--------------+ GN1..8 +-----------+
 CLK ------>| clkbuf  |-------->| delay_line (9 MCML)       |------->| tap_driver x8|------->| tap_array |--> OUT
            +---------+         +---------------------------+        | release      | GP1..8 | 8 P/N     |
                 ^ BIAS_EN          ^ VBN VBP                        +--------------+        +-----------+
 IBIAS --> +-------------------------+                                  ^ TAP_EN POL_Q          ^ VGN VGP
           | bias (mirrors, replica  |----------------------------------|-----------------------+
           | loop, tap replicas)     |                     +-----------------------------+
           +-------------------------+                     | sequencer (SystemVerilog)   |<-- PD MASK[2:0] POL CLK
                 ^ BIAS_EN ----------------------------------+-----------------------------+
```

## Blocks

| block | file | what it does |
|---|---|---|
| clkbuf | spice/clkbuf.spice | CLK pin to the complementary pair that starts the delay line, held low while BIAS_EN is low |
| bias | spice/bias.spice | IBIAS diode and mirrors, a replica half-stage and OTA that set the MCML swing to 0.4 V through VBP, and the N and P tap replicas that set VGN and VGP for 200 uA a tap finger |
| delay_line | spice/delay_line.spice, spice/mcml_stage.spice | nine MCML buffers of 110 uA, 28 to 30 ps a stage at tt (schematic run of pulse_core with the bias cell) |
| tap_driver | spice/tap_driver.spice, spice/converter.spice | per slot a converter with complementary CMOS outputs, the polarity enables and one chain to each switch gate; the release acts in the last gate |
| release | spice/release.spice | converter of the ninth stage and the REL and RELB buffers, held still while TAP_EN is low |
| tap_array | spice/tap_array.spice | eight N and P branches of 8, 16, 6, 30, 30, 6, 16 and 8 fingers, each a current device at OUT under or over its switch |
| decap | spice/decap.spice | 61 pF on the tap rails with a damping branch of 29 pF and 4 ohm, and 10.8 pF from VGN and VGP to the tap rails |
| sequencer | rtl/sequencer.sv | PD synchroniser, mask count, tap_en and pol_q on the falling edge, bias_en up at a rising edge and down one period after the tap register clears, and the latch that stops a pulse after PD rises while CLK is low |

Every PMOS of the logic that is off in power-down is high-Vt, because a standard-Vt PMOS leaks 0.22 uA/um at
ff, 1.98 V, 125 C (one device in ngspice with the kit's models). `doc/failures.rst` records each design failure met so far, with its cause and fix, and
`doc/design_review.rst` the review of the plan.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.62 to 1.98 V, -40 to 125 C |
| VDDTX, VSSTX | supply | tap array and the drivers' last stages, same voltage |
| CLK | input | 20 MHz pulse clock, 100 ps edges through 50 ohm. Must run three cycles after PD rises and at power-up |
| POL | input | 1 gives a positive monocycle. Sampled at the falling CLK edge before the rising edge that sends it |
| PD | input | power-down, active high, also the sequencer's reset. Raised while CLK is low, it stops the next rising edge from sending a pulse; raised while CLK is high, it lets the pulse in flight finish |
| MASK[2:0] | input | number of rising edges masked after the bias comes up. 4 or more gives settled pulses |
| IBIAS | input | 20 uA into the pin |
| OUT | output | antenna port, held at VDD/2 by an off-chip 22 nH choke and AC-coupled to 50 ohm |

## Results

Rows of `signoff/kutpulse.limits.toml` and the project's own rows, from `signoff run signoff/kutpulse.toml`
on the whole circuit with the sequencer in d_cosim, schematic netlists with estimated wire loads. Pending rows
give their reason in `signoff/pending`.

| row | limit | at tt | over the corners | status |
|---|---|---|---|---|
| output_swing | at least 300 mV | 444 to 462 mV | 315 mV worst (ff_hot) | met on the schematic |
| output_swing_stretch | at least 400 mV (stretch) | 444 mV | 315 mV worst (ff_hot) | missed, gates nothing |
| spectral_peak | 3.2 to 4.8 GHz | 3.18 to 4.06 GHz | 0.002 GHz (ff_hot) | pending |
| spectral_peak_stretch | 3.6 to 4.4 GHz (stretch) | 3.18 to 4.06 GHz | 0.002 GHz (ff_hot) | missed, gates nothing |
| polarity_mirror | at most 10 % | 4.7 % | 227 % (ff_hot) | pending |
| polarity_mirror_mismatch | at most 10 %, 8 samples | 7.0 to 49 % | | pending |
| function_typical | 4 of 4 pulses at tt | 4 | | met on the schematic |
| function | 4 of 4 pulses | 4 | 0 (ff_hot, fs_hot) | pending |
| wake_time | at most 400 ns | 350.6 ns | 351.7 ns (ss_cold) | met on the schematic |
| wake_amplitude | at most 10 % | 19.6 % | 0.31 % (fs_hot) | pending |
| wake_idle | at most 30 mV | 21.5 mV | 22.8 mV (ff_hot) | met on the schematic |
| sleep_idle | at most 30 mV | 25.8 mV | 41.6 mV (ss_cold) | pending |
| powerdown_current | at most 15 uA at ff_hot | | 9.8 uA (ff_hot) | met on the schematic, sequencer not in it |
| average_power | at most 7 mW at tt | 5.80 mW | | met on the schematic |
| loop_stability | at least 60 deg | | 70.5 deg worst of two loops (sf_hot) | met on the schematic |
| bias_startup | at most 200 ns | | 73.8 to 161.5 ns (ss_cold worst) | met on the schematic |
| model_agreement | at most 5 % | | | pending, model not built |
| sequencer_bench, sequencer_reset | no failure, no unknown output | | | pending, bench not built |
| sequencer_setup, sequencer_hold, sequencer_route | no negative slack, no violation | | | pending, flow not built |
| release_tail (own row) | at most 30 mV | 49 to 59 mV | 131 mV (fs_hot) | pending |
| mask0_mirror (own row) | at most 10 % | 318 % | | pending |
| mask0_swing (own row) | at least 150 mV | 299 and 632 mV | | met at tt |
| wake_time_second (own row) | at most 400 ns | 350.6 ns | | met at tt |
| wake_amplitude_second (own row) | at most 10 % | 19.6 % | | pending |
| wake_idle_second (own row) | at most 30 mV | 21.5 mV | | met at tt |
| sleep_idle_clock_low (own row) | at most 30 mV | 4.6 mV | | met at tt |

The whole run took 22 minutes on 8 cores, and its longest single simulation was the wake bench (about
12 minutes at one corner). That bench has since been split in two, so that the wake bench sleeps with a pulse in
flight and the sleep bench with CLK low, and each took about 7 minutes at tt. The tt figures of the wake, sleep
and mask0 rows come from `signoff sim signoff/kutpulse.toml BENCH --corner tt --samples 0` after that split and
after the sequencer change that holds bias_en for one period after the taps. Their corner figures are from the
whole run before it, and the new rows have none yet.

`doc/pulse.png` shows the pulse pair at tt and the spectrum of each pulse, from the
pulse bench (`make pulse`, schematic).

## Use

Two commands set everything up on a fresh machine and run it:

- `make pulse` builds the sequencer, runs the whole circuit at tt through the pulse bench and writes
  `doc/pulse.png` (the pulse pair and its spectrum).
- `make test` runs the unit tests of the measurement code and then `signoff run` whole on each configuration in
  `signoff/`.

Both create a Python virtual environment in `.venv` from `requirements.txt`. CI runs `bash .ci/run`, which
calls `make test` and prints `signoff/pending`.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. `signoff run` judges the specification's rows at every corner and prints a verdict on its last line.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which gives the reason for each row and each part that is not built yet.

The specification's rows are locked in `signoff/kutpulse.limits.toml`, a copy of the locked file that nobody
in the project edits. `signoff/kutpulse.toml` adds the cells, the benches and the project's own rows.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; `kutpulse.spice` connects the leaf cells clkbuf, bias and pulse_core |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice decks run by `signoff` |
| kutpulse/ | measurement code for the benches' post scripts, and the plotting script |
| tests/ | unit tests of the measurement code |
| doc/ | design review, design failures and plots |
