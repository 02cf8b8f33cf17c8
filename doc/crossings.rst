Crossings outside the corners
=============================

The locked corners pair the slow process with the cold end and the high passives, and the fast process with the
hot end and the low passives. Before the corners are closed, we run the shortest bench of each block once at the
crossings that those pairs leave out, as the Corners section of the kutpulse architecture asks, together with
the wake, sleep and mask0 benches. Every figure here comes from the schematic of the whole circuit, with the
sequencer in d_cosim and estimated wire loads in pulse_core. The extracted core is not in the whole circuit yet.
The tables below predate the present circuit, which sends no pulse at ss_cold_low.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD, V
     - temperature, C
     - passives
     - against the locked corners
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
     - slow devices at the hot end
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - fast devices at the cold end
   * - ff_low_hot
     - ff
     - 1.62
     - 125
     - low
     - fast devices at the low supply
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - low
     - ss_cold with the low passives
   * - ff_hot_high
     - ff
     - 1.98
     - 125
     - high
     - ff_hot with the high passives

The benches are startup for bias, steps for pulse_core with its real clkbuf and bias, and the wake, sleep and
mask0 benches of the whole circuit. The wake and sleep benches wake with MASK = 4, and mask0 wakes with MASK = 0.

How the runs are made
---------------------

``make crossings`` runs ``signoff sim`` once for each bench and crossing, three at a time, each into its own
folder under ``build/crossings``. The crossings are corners of their own configuration,
``signoff/crossings/kutpulse_crossings.toml``, which lies outside the wildcard of ``make signoff``. It includes
the locked rows of the specification unchanged and copies the project's own rows of these benches with their
limits. It declares the five benches itself, because a bench of an included file cannot be changed, and the wake
and sleep benches list their excursions in ``as_printed``. Without that, signoff voids an excursion below about
1 mV as a figure printed in the wrong unit, which happened to sleep_idle_clock_low at ff_low_hot (0.94 mV) in a
first attempt. A run that crashes, times out or prints no figure makes the target fail.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - command
     - ``make crossings``, one ``signoff sim signoff/crossings/kutpulse_crossings.toml BENCH --corner CROSSING
       --samples 0 --schematic --out build/crossings/BENCH/CROSSING`` a run
   * - commit
     - c436ede
   * - date
     - 2026-12-23
   * - run time
     - 39.7 minutes on the shared machine, three ngspice at a time
   * - outcome
     - exit status 2, because the steps run at ss_cold_low gave no value

Rows
----

Each row below is judged by signoff against the limit of the specification or of the project's own row. A
missed row is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 10 10 10 10 10

The steps run at ss_cold_low gave no value. The post script found no 50 % crossing of step 8 of the positive
pulse (``step 8 never crosses -0.000928 after 161.9555 ns``), so step_skew is unmeasured there and the run counts
as failed.

Other figures of the mask0 bench
--------------------------------

No row judges these at MASK = 0. Each cell gives the two pulses of the first pair.

   * - row
     - bench
     - limit
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_cold_low
     - ff_hot_high
   * - wake_time
     - wake
     - at most 400 ns
     - 351
     - 351
     - 351
     - 352
     - 351
   * - wake_amplitude
     - wake
     - at most 10 %
     - 0.235
     - 0.974
     - 0.0157
     - 0.0438
     - 0.247
   * - wake_idle
     - wake
     - at most 30 mV
     - 238, missed
     - 4.67
     - 2.52
     - 226, missed
     - 3.77
   * - sleep_idle
     - wake
     - at most 30 mV
     - 2.8
     - 28.5
     - 10.1
     - 4.11
     - 36.4, missed
   * - wake_time_second
     - sleep
     - at most 400 ns
     - 351
     - 351
     - 351
     - 352
     - 351
   * - wake_amplitude_second
     - sleep
     - at most 10 %
     - 0.235
     - 0.974
     - 0.0157
     - 0.0438
     - 0.247
   * - wake_idle_second
     - sleep
     - at most 30 mV
     - 238, missed
     - 4.67
     - 2.52
     - 226, missed
     - 3.77
   * - sleep_idle_clock_low
     - sleep
     - at most 30 mV
     - 1.34
     - 1.71
     - 0.937
     - 1.68
     - 0.992
   * - mask0_mirror
     - mask0
     - at most 10 %
     - 12.2, missed
     - 188, missed
     - 76.7, missed
     - 50.5, missed
     - 19, missed
   * - mask0_swing
     - mask0
     - at least 150 mV
     - 487
     - 387
     - 384
     - 354
     - 555
   * - step_skew
     - steps
     - at most 1.5 ps
     - 48.9, missed
     - 30.6, missed
     - 31, missed
     - no value
     - 49.1, missed
   * - bias_startup
     - startup
     - at most 200 ns
     - 43.5
     - 33.3
     - 30.7
     - 56
     - 40.6
   * - bias_startup_fast
     - startup
     - at most 50 ns
     - 43.5
     - 33.3
     - 30.7
     - 56, missed
     - 40.6

Misses
------

- wake_idle and wake_idle_second at ss_hot (237.6 mV) and ss_cold_low (226.2 mV), against at most 30 mV.
- sleep_idle at ff_hot_high, 36.4 mV against at most 30 mV.
- mask0_mirror at every crossing, 12.2 % (ss_hot), 187.6 % (ff_cold), 76.7 % (ff_low_hot), 50.5 %
  (ss_cold_low) and 19.0 % (ff_hot_high), against at most 10 %.
- step_skew at ss_hot (48.9 ps), ff_cold (30.6 ps), ff_low_hot (31.0 ps) and ff_hot_high (49.1 ps), against at
  most 1.5 ps, and no value at ss_cold_low.
- bias_startup_fast at ss_cold_low, 56.0 ns against at most 50 ns. bias_startup (at most 200 ns) is met there.

The first pair at MASK = 0 also lies outside limits whose rows are judged on the pulse bench only. Its spectral
peak is 2.85 to 2.90 GHz at ss_hot and 1.94 to 2.45 GHz at ss_cold_low, below the 3.2 GHz of spectral_peak.
Its tail reaches 47.2 mV at ff_cold, 30.6 mV at ff_low_hot, 212.3 mV at ss_cold_low and 36.2 mV at ff_hot_high,
above the 30 mV of release_tail. Only one of its two pulses is correct at ff_cold, ss_cold_low and ff_hot_high.

Notes
-----

- The wake departure of about 230 mV before the first unmasked pulse appears at both slow crossings, hot and with
  the low passives, as it does at ss_cold (227 mV), and at none of the fast ones. It follows the slow process,
  not the temperature or the passives. Its cause is still not traced.
- The sleep departure after the pulse in flight follows the fast process at 1.98 V. It is 36.4 mV at
  ff_hot_high, as at ff_hot (36.7 mV), 28.5 mV at ff_cold, only 1.5 mV inside the limit, and 10.1 mV at 1.62 V.
  With CLK low at the PD rise (sleep bench) every crossing stays below 2 mV.
- mask0_mirror is worst at ff_cold, where the first pair gives 187.6 %, far beyond the 65.8 % of ss_cold, the
  worst locked corner.
- The step skew spans 30.6 to 49.1 ps, close to the spread of the locked corners (31.0 to 87.4 ps).
- The start-up of the bias takes 56.0 ns at ss_cold_low against 49.2 ns at ss_cold. It is 30.7 to 43.5 ns at the
  other crossings.
- The wake time is 350.5 to 351.7 ns and the first pulse lies within 1 % of the steady one at every crossing.
