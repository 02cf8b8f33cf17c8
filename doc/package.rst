Package and pad
===============

Every whole-circuit bench reads one outside network. Each supply pin (VDD, VSS, VDDTX, VSSTX) comes through
0.5 nH and 0.2 ohm, and OUT sees 100 fF of pad to ground, the 22 nH choke (27.6 ohm) to VDD/2 and 10 nF to
50 ohm. The pin inductance and the pad capacitance are now the parameters ``pin_inductance`` and
``pad_capacitance`` of that network, with those values as defaults, so every bench of CI is built as before.

Two cases of the Design review of the kutpulse plan (section Ordinary operation) ask for one-off runs. R4 puts
the tap-rail bounce through the pins against a run with the pin inductance set to zero. R3 asks for pad
capacitances from 50 to 200 fF, because the port pole sets the spectral peak.

How the runs are made
---------------------

``make package`` writes three copies of the pulse bench under ``build/package/decks`` that set the parameters
again after the outside network is read, and runs them with ``signoff sim`` at tt, three at a time, beside the
pulse bench itself as the reference. The copies are benches of their own configuration,
``signoff/package/kutpulse_package.toml``, which includes the project's configuration and lies outside the
wildcard of ``make signoff``. signoff judges the rows on the reference run only, because the rows name the
pulse bench. We read the figures of the other cases against the same limits below. A run that crashes, times
out or prints no figure makes the target fail.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - command
     - ``make package``, one ``signoff sim signoff/package/kutpulse_package.toml CASE --corner tt --samples 0
       --schematic --out build/package/CASE`` a case
   * - commit
     - c436ede
   * - date
     - 2026-12-23
   * - run time
     - 12.8 minutes on the shared machine
   * - outcome
     - exit status 0, every run gave its figures

Results
-------

All figures come from the schematic of the whole circuit at tt, with the sequencer in d_cosim and estimated
wire loads in pulse_core. Each cell gives the range over the four pulses, and lobe_error_pct is one figure a
run.

.. list-table::
   :header-rows: 1

   * - case
     - pins
     - pad
     - vpp_mv
     - peak_ghz
     - lobe_error_pct
     - tail_mv
   * - pulse (reference)
     - 0.5 nH
     - 100 fF
     - 547.9 to 553.5
     - 3.545 to 3.673
     - 13.31
     - 17.66 to 22.33
   * - pulse_bare_pins
     - 0
     - 100 fF
     - 448.6 to 472.4
     - 3.242 to 3.628
     - 23.02
     - 18.28 to 27.69
   * - pulse_pad_50f
     - 0.5 nH
     - 50 fF
     - 556.3 to 563.9
     - 3.601 to 3.684
     - 12.74
     - 17.25 to 22.53
   * - pulse_pad_200f
     - 0.5 nH
     - 200 fF
     - 524.1 to 528.1
     - 3.424 to 3.604
     - 15.50
     - 16.95 to 23.70

The reference run gives the figures of the pulse bench at tt that the project recorded before the outside network
took parameters (548 to 553 mV, 3.55 to 3.67 GHz, 13.3 %, 17.7 to 22.3 mV), and all four runs gave 4 correct
pulses.

Misses
------

- polarity_mirror (at most 10 %) is missed in every case, 13.31 % for the reference, 23.02 % with bare pins,
  12.74 % with 50 fF and 15.50 % with 200 fF. The reference miss is already pending.
- spectral_peak_stretch (3.6 to 4.4 GHz, gates nothing) is missed by the reference (3.545 GHz), with bare pins
  (3.242 GHz) and with 200 fF (3.424 GHz). It is met with 50 fF.
- output_swing (at least 300 mV), spectral_peak (3.2 to 4.8 GHz), release_tail (at most 30 mV) and function are
  met in every case. The bare-pin case comes within 42 MHz of the spectral_peak limit.

Notes
-----

- Removing the pin inductance does not help, against what case R4 expected. The swing drops by 81 to 99 mV, the
  lowest peak moves down by 0.30 GHz and the lobe error grows from 13.3 % to 23.0 %. The pin inductance at
  0.5 nH shapes the pulse at tt, and the P and N chains were sized on the pulse bench with the pins in place. We
  have not traced which pin or net carries the effect.
- The pad moves the pulse as case R3 expects, though less than feared. From 50 to 200 fF the swing falls by
  32 to 36 mV, the lowest peak by 0.18 GHz and the lobe error rises from 12.7 % to 15.5 %. At tt the peak stays
  above 3.2 GHz over the whole range. The slow corners, where the peak already misses, are not run here.
- The tail changes by at most 5.4 mV in any case.
