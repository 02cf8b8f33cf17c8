Design review
=============

The plan was read against the requirements before any circuit was drawn, and a second reading added four
cases (S1 to S4 below). The first whole circuit was then read against its netlists and tt waveforms (C1 to C3),
and the output stage that replaced its release cell got the same reading (O1 to O5). Each finding is kept here with its severity, what was done about it and the bench or
run that covers it. Where the covering part is not built yet, the row in ``signoff/pending`` that carries it is
named.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A tap gate swinging from 0 to vgn cannot be pulled up through a PMOS whose gate drive is vgn, so the N
       steps collapse.
     - high
     - Each tap is a switched current source. The current device at OUT has a static gate (vgn or vgp), and
       the rail-side switch is driven rail to rail from VDDTX and VSSTX.
     - pulse bench at tt (``lobe_error_pct``, ``pulses_correct``); the other corners when ``signoff run``
       runs them
   * - R2
     - Gate charge from swinging tap gates shifts the replica diodes by 6 to 12 %.
     - high
     - Static gates remove the swing. Only charge coupled through the switch returns, once a pulse.
     - power bench (sixteen pulses); wake bench ``first_pulse_error_pct``
   * - R3
     - The port capacitance is about twice the first budget, so the spectral peak falls below 3.2 GHz at a
       slow slot.
     - high
     - The slot is set for the measured peak at tt with the real port load, and the port budget is 390 fF.
     - pulse bench ``peak_ghz`` at every corner, on the schematic; the extracted core is not yet in the whole
       circuit (``layout-pulse-core-in-circuit`` in ``signoff/pending``); ``make package`` with 50 and 200 fF
       of pad at tt (note Package and pad)
   * - R4
     - Tap-rail bounce through the 0.5 nH pins against core-referenced tap gates lags lobe 2.
     - medium
     - vgn is decoupled to VSSTX and vgp to VDDTX in pulse_core, the drivers' last stages run on the tap rails,
       and 61 pF sits between VDDTX and VSSTX.
     - pulse bench with the package model, against ``make package`` with zero pin inductance at tt (note
       Package and pad), which lowers the swing and raises the lobe error
   * - R5
     - The release tail has the same sign for both polarities because N and P switches cut off at different
       points of their gate edges.
     - medium
     - First fixed with a release in the last gate of each path, which could not hold 30 mV over the corners.
       The release is now gone (C2): no current is cut against another.
     - pulse bench ``tail_mv``, own row ``release_tail``

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - bias_en taken from the asynchronous synchroniser chops the pulse in flight, and taken one flop later it
       delays the first pulse past 400 ns.
     - high
     - bias_en rises at the second rising edge after PD falls. A falling-edge register holds it, so it falls
       one period after the tap register clears and never between edges.
     - wake bench (PD released 0.1 ns after an edge, raised 0.3 ns after one) and sleep bench (released the
       same way, raised 1 ns before an edge)
   * - L2
     - vgn and vgp can neither settle from power-down in time nor hold through a pulse.
     - high
     - With static gates the 10 pF only absorbs coupled charge, and the 200 uA replicas slew it within the
       start-up budget.
     - startup bench ``settle_ns``; wake and sleep benches ``first_pulse_error_pct`` (``wake_amplitude``
       pending)
   * - L3
     - Clocked logic is missing from the power-down current, and d_cosim draws no current.
     - medium
     - A clock gate stops every flip-flop but the synchroniser while asleep. The standby bench still runs the
       sequencer through d_cosim.
     - standby bench at ff_hot; the kit-cell sequencer is pending (``standby-sequencer-cells``)
   * - L4
     - Power-down and power-up need a running clock.
     - medium
     - Not fixed in the circuit, since the macro has no clock-stopped entry. The datasheet states that CLK must
       run for three cycles after PD rises and at power-up.
     - standby bench (CLK stopped after entry); the sequencer's reset test is pending
   * - L5
     - MASK below 3 unmasks the taps before the bias settles, and MASK was read asynchronously.
     - low
     - MASK is registered after the synchronised PD falls. MASK 0 to 2 keeps the invariants but not the settled
       amplitude.
     - mask0 bench, own rows ``mask0_mirror`` (pending) and ``mask0_swing``, see S3

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The crowbar current at release leaves 66 mV at tt and more with a few ps of skew.
     - high
     - Adopted after the first circuit (C2). The group switches are the taps of slots 4 and 5, so the eight
       pairs still switch in turn with the weights of the step table, and nothing conducts after slot 8.
     - pulse bench ``tail_mv``, own row ``release_tail``
   * - B2
     - 40 uA replicas cannot slew the gate decoupling and shift steady pulses.
     - high
     - Replicas of 200 uA, bias budget raised.
     - power bench ``average_mw``; startup bench ``settle_ns``
   * - B3
     - Logic clock power in standby leaves no margin against tap leakage.
     - high
     - As L3. Each tap branch has two devices off in series in power-down.
     - standby bench at ff_hot
   * - B4
     - A flat-topped spectrum lets a small tilt move the peak.
     - medium
     - The measurement interpolates the peak, and its tests include a flat-topped case.
     - tests of ``kutpulse.measure``; pulse bench ``peak_ghz``
   * - B5
     - Decoupling brings the core to about 0.05 mm2.
     - low
     - Decoupling is in kit MIM capacitors. The drawn core is 0.176 mm2, with the MIM units in rows beside the
       devices rather than over them.
     - ``pulse_core.area_um2`` from ``signoff run signoff/pulse_core.toml``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - PD raised while CLK is low still lets the next rising edge send a full pulse, and the sleep figure
       started after that pulse.
     - high
     - A latch that is transparent while CLK is low passes PD to tap_en at once and holds while CLK is high, so
       a pulse in flight is never cut. ``sleep_excursion_mv`` starts at the PD rise when CLK is low.
     - sleep bench, PD raised 1 ns before a rising edge (own row ``sleep_idle_clock_low``)
   * - S2
     - The release glitch exceeds 30 mV within the allowed driver skew, and no row limits it.
     - high
     - Kept as the own row ``release_tail`` (30 mV) at every corner, now read from the end of the pulse to the
       next edge, through the re-arm. The release itself is gone (C2).
     - pulse bench ``tail_mv``
   * - S3
     - With MASK below 3, vgn and vgp may not have settled, so a negative pulse does not mirror a positive one.
     - medium
     - A start-up boost on vgp shortens its settling. The boost for every bias net is not built yet. The
       mask0 bench compares the first positive and negative pulses at MASK = 0.
     - mask0 bench, own rows ``mask0_mirror`` (pending) and ``mask0_swing``
   * - S4
     - The check for taps conducting between pulses reads only VDDTX current 5 ns after the edge, where the
       supply still rings, and misses N taps and the falling edge.
     - medium
     - A correct pulse now also needs the mean VDDTX current and the mean OUT pin current below 20 uA over
       20 to 24.5 ns and 45 to 49.5 ns after its edge (across the falling edge), and the port within 30 mV
       of idle from the end of the tail window to the next edge.
     - pulse bench ``pulses_correct``, ``idle_current_ua``, ``idle_departure_mv``

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Every fingered MOSFET (70 of them) had no junction areas, because the kit's wrappers default them to
       zero whatever nf is. The tap drains are most of the port capacitance, so every output figure was
       optimistic.
     - high
     - Every device carries ad, as, pd and ps from its finger count, 0.29 um diffusions with the inner ones
       shared.
     - unit test ``tests/test_netlists.py``, which reads every MOSFET in ``spice/``
   * - C2
     - The release cut 12 mA of P current against 12 mA of N current, so 1 ps of skew was about 30 mV on the
       port and the tail could not be tuned into 30 mV over the corners.
     - high
     - The output stage returns to zero by itself (two groups a side, group switches as the taps of slots 4
       and 5, re-arm at the falling edge). No release cell is left.
     - pulse bench ``tail_mv``, own row ``release_tail``
   * - C3
     - The tail after the pulse (about +50, -50 and +60 mV) lay inside the measured window, which broadened the
       second lobe of the negative pulse and left the positive spectrum only 11 dB down at DC.
     - medium
     - Removed with C2. The tail window now runs from the end of the pulse to the next edge, through the
       re-arm.
     - pulse bench ``tail_mv``, ``peak_ghz``; ``doc/pulse.png``

Review of the output-stage amendment
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - A POL change at re-arm closes group A branches onto a group node still at the rail, about 34 to 51 mV.
     - high
     - The enables reach the drivers through a latch that is open only while CKP is low and slot 8 reads low,
       and every driver gates FIRE with its enable, so an enable that changes while FIRE is low moves no
       switch.
     - pulse bench with POL 1, 0, 0, 1 (``tail_mv``, ``idle_departure_mv``) at every corner
   * - O2
     - Enables on the closing taps only let masked edges move switches, and forcing the armed state raced.
     - high
     - The latched enables act on every switch of a group, so a group that is not enabled holds its armed
       state. bias_en falls one period after the tap register.
     - wake bench (PD raised 0.3 ns after an edge) and sleep bench (PD raised 1 ns before one)
   * - O3
     - Matched gate edges do not give matched current steps, because a P switch conducts |Vtp| below the rail.
     - high
     - Every timed path from FIRE to a switch gate has two pull-ups and two pull-downs (a NAND2 and two
       inverters where the gate falls, an inverter, a NOR2 and two inverters where it rises), and the P and N
       chains are sized apart for branch and group switches. The skew is still 21 to 95 ps on the schematic,
       because three slots share each chain pair (failure notes).
     - steps bench, own rows ``step_skew`` and ``step_skew_mismatch`` (pending); pulse bench
       ``lobe_error_pct``
   * - O4
     - Equal decoupling on vgn and vgp lets the P steps droop more.
     - medium
     - Not met. vgp carries 18 pF, 5/3 of the 10.8 pF on vgn, where its gate area asks for 8/3. Three tries
       at 28.8 pF made the start-up miss 50 ns by far (failure notes), and the row stays pending.
     - pulse bench ``lobe_error_pct`` at every corner
   * - O5
     - At MASK = 0 the first pair cannot mirror, because the bias has not settled 50 ns after bias_en.
     - medium
     - A start-up boost in the bias cell brings vbn, vbp, vgn and vgp within 2 % in 50 ns.
     - startup bench (own row ``bias_startup_fast``); mask0 bench (own rows ``mask0_mirror`` and
       ``mask0_swing``)

Review of the drawn core and of the timing-path amendment
---------------------------------------------------------

A stage-by-stage run of the steps bench on the drawn core located the losses after the delay line (D1 to D6).
The plan's timing path was then amended and read once against those figures (T1 to T5). The amendment is built
on the schematic. pulse_core is not drawn again yet, so every figure below that it covers is a schematic figure,
and ``signoff/pending`` carries the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The converter turned line slots into load-dependent FIRE times, 2.4 to 2.6 ns after the line at
       extracted ss_cold.
     - high
     - One amplifier a slot, a PMOS common source referred to VDD, and complementary outputs X and
       XB, each carrying one NAND2 or NOR2 input of the same size in every slot.
     - steps bench ``x_edge_ps`` and ``spacing_error_ps`` at every corner
   * - D2
     - Chains of different structure moved apart over the corners (-185 to +263 ps extracted at ss_cold).
     - high
     - P paths from X and N paths from XB, mirror images, with their own sizes in every slot and the pull-down
       and pull-up halves balanced from the converter's CMOS node. No starved or high-Vt timed stage.
     - steps bench ``step_skew_ps`` at every corner and with 8 samples; pulse bench ``lobe_error_pct``
   * - D3
     - The tap branch is not symmetric with ideal drives (18.5 % of lobe error at sf_hot).
     - high
     - Not taken up in this amendment. The tap study comes next.
     - pulse bench ``lobe_error_pct`` at sf_hot and fs_hot (pending)
   * - D4
     - The core supply had no decoupling and fell 120 mV during a pulse.
     - medium
     - 43 pF of MIM and 34 pF of thin gate on VDD, damped by 14 pF and 4 ohm, and decoupled gated rails for
       the timed stages.
     - steps bench ``vdd_droop_mv``
   * - D5
     - The P stack runs out of headroom at ss_cold.
     - medium
     - Not taken up. The P finger sizes set the bias replicas, and the drawn bias is kept.
     - pulse bench ``vpp_mv`` at ss_cold (pending)
   * - D6
     - The corner table had the skew corners the wrong way round.
     - low
     - The plan's corner table.
     - nothing to run; both skew corners stay in every configuration
   * - T1
     - A skew between X and XB moves the lobe spacing of the two polarities apart by twice that skew.
     - high
     - Not met as written. X comes through one more inversion than XB, so their crossing follows the P/N
       ratio (failure notes). The halves of each whole path are balanced from Y instead, which is what the
       lobe spacing depends on.
     - steps bench ``xskew_ps`` and ``step_skew_ps``
   * - T2
     - The amplifier input slows the line, and without followers its low level meets the next trip point
       when hot.
     - high
     - The converter input and an estimated 8 fF of wiring load each line output. A PMOS common source
       referred to VDD follows the amplifier.
     - steps bench ``x_edge_ps`` at ff_hot, sf_hot and ss_cold; pulse bench ``peak_ghz``
   * - T3
     - A weak holding device lets slot 5 bounce the group B branch gates.
     - high
     - The holding device of every branch of group B and of both group A switches is a strong pair. Its
       gate-side half is ramped over nanoseconds at re-arm, its rail-side half follows the chain.
     - pulse bench ``vpp_mv``, ``tail_mv`` and ``lobe_error_pct`` at ss_cold
   * - T4
     - Removing the followers brings back the power-down crowbar.
     - high
     - The tail is the only path through the pair and it is off in power-down. OA is held at VDD and the
       common source sits on the gated rail.
     - standby bench at ff_hot
   * - T5
     - The lobe budget could not close with the tap branch as measured.
     - high
     - Open, with D3.
     - pulse bench ``lobe_error_pct`` (pending)

Review of the rebuilt timing path
---------------------------------

Building the amendment raised cases that the plan did not foresee. They change the architecture, so they are
kept here with the same reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A high-Vt timed PMOS has no NMOS counterpart, so P and N paths balanced at tt part by 30 to 64 ps at
       ss_cold and ff_hot.
     - high
     - Standard-Vt timed PMOS on gated rails behind high-Vt headers.
     - steps bench ``step_skew_ps`` at every corner; standby bench at ff_hot; planted fault
       ``header_enable_polarity``
   * - G2
     - Two inversions to open cannot drive a 270 um group switch from a 15 fF input with sharp edges.
     - high
     - Four inversions to open and five to close.
     - steps bench ``gate_edge_ps``
   * - G3
     - Leakage of the standard-Vt drivers on VDDTX reads as a conducting tap at ff_hot.
     - medium
     - The driver rail's header takes its current from VDD.
     - pulse bench ``pulses_correct`` at ff_hot
   * - G4
     - The gated rails droop within a pulse and the later slots come late.
     - medium
     - 52 pF on VDDG and 97 pF on VDDTXG, most of it thin-gate capacitance.
     - steps bench ``spacing_error_ps``
   * - G5
     - A stacked enable as narrow as the device that X or XB drives lets the NOR2 (stacked PMOS) slow more than
       the NAND2 (stacked NMOS) at low supply and cold: the closing paths parted by up to 10.5 ps at ss_cold.
     - medium
     - Static enable devices of 18 um, three times the input device; the closing paths agree within 3.6 ps at
       every corner on the chain bench.
     - steps bench ``step_skew_ps``; chain bench table in the timing path notes
   * - G6
     - The slot-4 N opening chain cannot reach 195 ps from its 6 um NOR2, is held at 210 ps at tt and slows 35 ps
       more than the others at ss_cold, so in the negative pulse N group A is still on when P group B closes and
       the P branches open before their group switch is fully on.
     - high
     - Not fixed. A wider first stack for slot 4 alone (X4 and XB4 keep equal loads) or a chain that tracks its
       mirror over supply and temperature are the next steps.
     - pulse bench ``vpp_mv`` and ``peak_ghz`` at ss_cold (pending); the tap-node copy of the steps bench in the
       timing path notes
   * - G7
     - The stock flow built the sequencer's clock tree from clkbuf_8: with CLK running in power-down the standby
       bench at ff_hot read 13.3 uA for the whole macro, 10.5 uA above the figure with CLK stopped, against the
       architecture's 3 uA for the logic.
     - medium
     - The flow builds the tree from clkbuf_1 in one cluster; the standby bench then read 5.5 uA for the whole
       macro with CLK running.
     - standby bench at ff_hot with the routed sequencer as kit cells; flow bench
   * - G8
     - A power-up state with bias_q low closes the falling-edge clock gate, so PD resets nothing else and the
       first wake can fail.
     - high
     - bias_en low clears the wake, tap and polarity registers.
     - sequencer bench ``wrong_wakes``
   * - G9
     - PD raised within a nanosecond before a rising edge moves the core's enables while the slots fire, so half
       a pulse leaves.
     - high
     - tap_en moves only at a falling edge, where PD is sampled.
     - race bench ``partial_pulses``
