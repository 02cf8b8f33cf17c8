Design failures
===============

Each note gives what failed, why, and what was changed. Runs are at tt on the schematic unless a corner is
named. The pulse_core runs named "alone" used the real bias cell, clkbuf and the package and port network of the
benches, without the sequencer.

Fingered half-micron tails
--------------------------

An MCML tail of 6 um in six fingers at L = 0.5 um stopped ngspice with a negative Pclm in the model bin, and
other finger counts of the same unit gave currents 15 % apart. The kit's continuous models pick the bin from the
total width. Tails and converter sinks are now single-finger devices (5 um and 2 um). Fingers are kept for the
L = 0.15 um tap devices, whose current per finger agrees within 1 % from 6 to 30 fingers. Note that an nfet of
6 um in two fingers also falls into a bad bin near threshold (51 uA a finger at VGS = 1 V against 240 uA), so
two-finger NMOS devices are used only as logic.

Converter too slow for its tail
-------------------------------

A converter that fed its NMOS pair straight from standard-Vt source followers took about 330 ps whatever its
tail current. The followers dropped the common mode to 0.7 V and left the pair's tail device in triode at
65 mV. Low-Vt followers and a low-Vt pair bring the tail back into saturation, and the converter now switches
in about 200 ps.

Converter crowbar in power-down
-------------------------------

The first standby run drew 1.15 mA at tt with PD high. In each converter the idle pull-down of the B output
dragged the tail node low through the pair, which pulled the mirror's diode node low and turned the mirror fully
on against the pull-down. The followers now lose their supply in power-down and their outputs are pulled low,
which opens both pairs.

Replica sized for an older stage
--------------------------------

The first whole-circuit pulse run left the taps of slots 4 and 5 on after the pulse (10 mA into OUT) and gave
no correct pulse. The bias replica still copied an MCML stage with 1.6 um loads and eight 1 um tails, while the
delay line had 3.2 um loads and a 5 um tail. The loop pinned vbp at 0.03 V and the line switched only 0.14 V,
too little for the release converter. The replica now copies the stage as drawn.

P taps weaker, then stronger, than N taps
-----------------------------------------

A P finger of 3 um could not carry 200 uA at ss, 1.62 V, -40 C with vgp above ground, so P fingers are 5 um.
With all taps on and OUT held at 0.9 V, the P side then carried 27.5 mA against 23.5 mA for the N side. The
diode-connected P replica had its drain at vgp, 1.2 V further from the taps' drains, and the P replica's NMOS
sink delivered 8 % more than the N replica's PMOS source. A low-Vt follower now holds the P replica's drain at
1.0 V, and the N replica takes eleven PMOS units instead of ten. The two sides now carry 25.55 and 25.50 mA.

Tap replicas on the tap rails
-----------------------------

Both tap replicas drew their 200 uA from VDDTX and VSSTX, so the check that no tap conducts between pulses read
200 uA on VDDTX at every pulse. The replicas now run from the core rails. The decoupling of vgn to VSSTX and of
vgp to VDDTX still makes the static gates follow the tap rails at the pulse frequencies.

Ringing of the tap supply
-------------------------

The 0.5 nH pins and 61 pF of tap-rail decoupling ring at about 650 MHz with a Q near 10, and the VDDTX current
read over 20 to 24.5 ns after an edge was 17.5 uA against the 20 uA that marks a conducting tap. A damping
branch of 29 pF in series with 4 ohm brings it to 2 uA.

Release skew between slots
--------------------------

The release first gated the first gate of each driver (a NAND3 and a NOR3 with the slot's converter output), so
the release edge ran through the whole chain. Slots that had fired earlier released up to 8 ps later than the
last ones, and a pulse pair showed release glitches about 100 mV apart at every sizing of the release path (the
N pull-up on RELB swept over 1.7, 1.85, 2 and 2.5 um, pulse_core with ideal bias gave +17/-123, +67/-36,
+128/+34 and +234/+175 mV for a positive and a negative pulse). The release now acts in the last gate of each
path (a NOR2 for N, a NAND2 for P, on the tap rails), driven by REL and RELB through their own buffers. Every
switch of a polarity now opens within 1 ps of the others, and with the RELB buffer sized against the REL one the
glitch was within about 20 mV for both polarities (pulse_core alone, all logic at standard Vt). The later
changes for leakage and ringing below moved it again.

Lobes of the two polarities
---------------------------

With the release moved, the first lobe of a negative pulse came out 14 % larger than that of a positive pulse.
Slowing the N path (NAND2 NMOS from 3 to 2 um) while keeping the P path brought the worst lobe error to 7 %
(pulse_core alone). A faster P path made it worse (first lobes 219 and 292 mV).

Standby leakage of standard-Vt PMOS
-----------------------------------

After the converter fix, the standby bench at ff_hot read 174 uA, then 100 uA. A standard-Vt pfet of 1 um leaks
0.22 uA at ff, 1.98 V, 125 C with its gate off (0.2 nA for an nfet, 1.2 nA for a high-Vt pfet), and the idle
state of the drivers, the release buffers, the enables and clkbuf left some 500 um of such PMOS off. The
largest single leak was the stacked pull-up of each N driver's last stage, whose standard-Vt device was the one
held off. Every PMOS that is off in power-down is now high-Vt and about 35 % wider, REL is held high in
power-down so that the high-Vt device of that stack is the one that is off, and the converter followers lose
their supply through a high-Vt switch. The converter's FIRE inverter stays at standard Vt (about 0.7 uA a
converter), because a high-Vt one slowed the N path by 60 ps. The standby bench now reads 9.8 uA at ff_hot.

Model bins that stop ngspice at ff
----------------------------------

An nfet of 6 um in two or three fingers and a pfet of 3.2 um in two fingers stop ngspice at the ff corner with a
negative mobility in their bin, while the same devices run at tt. Every device size of the design was then run
alone at tt, ss -40 C, ff 125 C, sf 125 C, fs 125 C, ss 125 C and ff -40 C, and these two were redrawn as single
fingers.

Release buffers on the tap rails
--------------------------------

With the REL and RELB buffers on the tap rails, each falling CLK edge put about 40 mV on the antenna port some
3 ns later, with no tap conducting. The buffers' charge rang in the tap rails, which couple to OUT through the
junctions of about 1 pF of tap drains. The buffers now run on the core rails (20 to 25 mV left, pulse_core
alone), and the un-release edges of REL and RELB are made slow on purpose.

Release order over corners
--------------------------

REL and RELB first came from the two converter outputs through separate chains, and the skew between them
(about 20 ps at tt) set the release glitch. Both now come from one chain, RELB one stage before REL through a
weaker inverter, so their order follows the corner. Sweeping that inverter over 14, 20, 27, 30 and 40 um moved
the glitch of a positive pulse from +364 to -314 mV; 26 um is used, which leaves about 50 to 60 mV of tail at tt
on the whole circuit. The tail is an open row.

Release edges while the taps are masked
---------------------------------------

The REL and RELB buffers ran at every CLK edge, also on the masked edges of a wake, and each of their fast edges
put about 50 mV on the antenna port through the tap rails (wake bench, tt: wake excursion 52 mV). pulse_core
alone with TAP_EN low read 50 mV with the release cell running and 0.4 mV with its input held. REL and RELB are
now held released through small devices while TAP_EN is low, and the first gate of the chain takes TAP_EN, so
the chain stands still. A masked edge now puts under 8 mV on the port (pulse_core alone), and the wake
excursion was 13 to 16 mV at every corner. Before the first gate took TAP_EN, PD raised while CLK was low let the
next edge run the chain into the half-forced REL and RELB, which put 50 mV on the port in the sleep window.

bias_en between clock edges
---------------------------

bias_en was the OR of the inverted synchroniser output and the awake register. Because PD sets the synchroniser at
once, PD raised again between the second rising edge of a wake and the next falling edge took bias_en down at
once, between edges (15 of 500 fixed-seed random wakes in an Icarus run). In every sleep with a pulse in flight
bias_en also fell at the same falling edge as tap_en, before the drivers had latched their armed state. Only the
first synchroniser stage is now set by PD, the second stage raises bias_en at a rising edge, and a falling-edge
register holds it. That register follows the tap register one falling edge later, so bias_en falls one period
after the tap register clears and always at a falling edge. When PD rises while CLK is low, tap_en is cut at once
and the register clears at the next falling edge, so bias_en falls 1.5 to 2 periods after tap_en. An Icarus run of
directed wakes (MASK 0 to 7, both entries, PD raised again every 250 ps over eight periods of a wake) and 500
fixed-seed random wakes then matched the expected time of every bias_en, tap_en and pulse event, and 300 short PD
pulses while awake never moved bias_en up away from a rising edge or down away from a falling edge, and never cut
tap_en while CLK was high.

Wake amplitude with vgp slow to settle
--------------------------------------

The first unmasked pulse at MASK = 4 came out 19.6 % above the steady amplitude at tt (574 mV against 480 mV in
both the wake and the sleep bench), and the pulses settle about 100 ns after the first one. A copy of the mask0
deck run to 700 ns with the bias nets saved shows the cause. vgp slews down from VDD at about 3.2 mV/ns and
reaches its final 0.23 V about 340 ns after bias_en, while vbn, vbp and vgn are within 2 % after 90 ns. vgp now
carries 18 pF, while the bias block's start-up boost on vgp is sized for 10 pF. The boost and the P replica
current have to be sized again for the larger capacitor. The start-up boost of the bias block now settles every
bias net within 50 ns, and the wake bench read 0.04 % at tt and at most 0.36 % over the corners (signoff sim,
schematic).

First pair at MASK = 0
----------------------

With MASK = 0 the first pulse comes 50 ns after bias_en. In the mask0 bench at tt the first pulse, commanded
positive, had a negative first lobe and a spectral peak at 1.08 GHz, and the lobe error of the pair was 318 %.
Both pulses stayed above 150 mV (299 and 632 mV), but about 62 uA flowed from VDDTX between them. At the first
unmasked edge vbp was 40 % and vgn 24 % below their final values, and vgp was at 1.14 V against its final 0.23 V.
The start-up boost now brings every bias net within 2 % in 50 ns. The first pair then read 12.1 % at tt, no longer
set by the bias but by the P against N balance of the pulse itself, so ``mask0_mirror`` stays open with
``polarity_mirror``.

Release that could not be tuned
-------------------------------

The release cell cut 12 mA of P current against 12 mA of N current after slot 8, and 1 ps of skew between the
two cut-offs was about 30 mV on the port. sf and fs move the P and N release paths by many ps, so the tail stayed
at 49 to 131 mV over the corners whatever the sizes. The output stage now returns to zero by itself. Each side
has two groups of three branches, the group switches are the taps of slots 4 and 5, and no current is cut
against another. The release cell and its ninth MCML stage are gone. The first whole pulse bench at tt on the
new stage read a tail of 14 to 20 mV.

Junction areas of fingered devices
----------------------------------

Every fingered MOSFET had ad = as = pd = ps = 0, because the kit's wrappers default them to zero whatever nf is,
so the tap drains and the nodes between switch and current device were simulated without their junctions.
Every device now carries its areas and perimeters from its finger count, with 0.29 um diffusions and the inner
ones shared, and a unit test reads every netlist in ``spice/`` against that rule. The test found two more
slips, the MCML loads and the replica load had pd = 7.98 um where 6.98 um is right.

Trapezoidal ringing in the steps bench
--------------------------------------

The steps bench holds OUT at VDD/2 with a voltage source and reads its current. With the default trapezoidal
integration that current rang at twice the time step (about 30 ps), as large as a tap step, and the 50 %
points read were meaningless. The bench now uses Gear integration, which removes the ringing. The whole-circuit
benches read the port voltage and keep the default.

Complementary converter outputs skewed over the corners
-------------------------------------------------------

The first drivers took the rising chains from FIRE and the falling chains from FIREB. The converter makes FIRE
through its N pair and FIREB through its PMOS mirror, and FIREB led FIRE by about 70 ps at tt. The difference
between a P and an N chain of the same slot then moved from 26 to 110 ps over the corners (steps bench, hand
runs). Both chains of a slot now start from FIRE with a NAND2. A rising chain has three inverters after it and
a falling chain two, so the two differ by one stage only, and the P against N chain delay moved to 26 to 55 ps,
about 20 % of the chain at every corner.

Slot 8 loaded by the enable latch
---------------------------------

FIRE of slot 8 also opens the enable latch, and that gate input made slot 8 about 12 ps later than the other
slots. The latch takes a minimum-size input, and every other slot's FIRE carries a dummy gate of the same size.

P steps later than N steps
--------------------------

With matched gate edges a P current step came 20 to 30 ps after an N step at tt (steps bench, hand runs). vgn
sits near 1.1 V and vgp near 0.6 V, so a branch node moves by 0.5 to 0.6 V between cut-off and conduction, and
the P nodes carry more capacitance. A closing switch first pulls its branch node the wrong way through its gate
overlap before the node settles. The P chains are therefore sized faster than the N chains of the same slot,
separately for branch switches and group switches, since the group nodes are larger. The figures after sizing
are in the results table, and ``step_skew`` stays open.

P fingers out of headroom at 1.62 V
-----------------------------------

With a 5 um P current device under two 5 um switches, the P replica drove vgp to ground at ss, 1.62 V, -40 C
(0.5 mV, startup bench) and still delivered less than 200 uA. One finger alone with its gate at ground and its
drain at 1.06 V (OUT 0.25 V above mid-supply) carried 120 uA at ss_cold and 152 uA at sf_hot (hand runs of one
finger). The P finger is now an 8 um current device under 9 um switches, which carries 216 uA at ss_cold with its
gate at ground, and vgp settles at 0.10 V there (0.50 V at tt). The P gates and their drivers grew by 1.8 times,
and the port capacitance with them.

P tap replica out of headroom at 1.62 V
---------------------------------------

With the group switch in series, the P tap replica (two 5 um switches and a 5 um current device) no longer
reaches 200 uA at ss, 1.62 V, -40 C with its gate at VSS. vgp settles at 0.5 mV, the replica sink leaves
saturation and the replica carries 144 uA against 194 uA in the N replica, and the VGP loop has no gain
(-89 dB), so the startup bench read 638 ns and the stability bench finds no crossover there. At sf_hot vgp
settles at 38 mV with the replica at its limit (194 uA against 205 uA), where 2 % of vgp is 0.75 mV. With two
10 um switches vgp still settles at 43 mV at ss_cold (operating point of the bias cell). This is not fixed in
the bias cell, because the replica copies a tap branch: the P branches of the output stage need more headroom
(wider current devices or switches), and the replica will follow them. The P fingers then grew to an 8 um
current device under 9 um switches (see below), and the startup bench settled in 35.6 to 49.2 ns at every
corner with vgp at 0.15 V at ss_cold (signoff sim, schematic).

Bias too slow for a first pulse at 50 ns
----------------------------------------

From power-down the bias settled in 140 to 638 ns over the corners (289 ns at tt). The 18 pF on vgp was pulled
down by the 60 uA sink of the follower, vgn (11 pF) charged at 220 uA and ended with a time constant of about
17 ns, and vbp slewed at the 20 uA of the OTA into 2 pF. Each net now has its own start-up boost, timed from
bias_en and described in the bias cell.

Boost currents mirrored from IBIAS
----------------------------------

The first boost took its extra sinks from IBIAS. When they switched off, their drains fell and pulled IBIAS
down by 33 mV through their gate-drain capacitance, and IBIAS needed about 10 ns to recover, so every mirror
dipped at the end of the window and vgp rose 88 % above its value. vgp moves about 10 mV for every mV on IBIAS,
because the P replica is limited by its switches (0.26 mS a finger at tt) while the sink follows IBIAS. Every
boost current now comes from the PMOS mirror or from VBN. The window timer, which first discharged its
capacitor through an IBIAS unit and still moved vgp by 8 mV when the ramp reached VSS, now charges it from a
PMOS unit.

OTA tail boost without effect
-----------------------------

A five-times OTA tail did not speed vbp up (11 mV/ns), because the OTA pair has less than 0.2 V of drain-source
headroom and went into triode. A separate pull-up ended by a comparator replaced it. That comparator first had
the same problem with standard-Vt loads and flipped 150 mV late, and its output could not fall below about
1.2 V, so it has low-Vt loads and a second stage.

Overshoot when the VGP loop catches a fast fall
-----------------------------------------------

With a pull-down that the P replica loop was to take over, vgp fell 66 % below its value and, after the release,
rose 98 % above it. The replica drain charges only from the small excess current of a switch-limited replica,
so the follower woke up late and then drove hard. The pull-down is now ended by a copy of the replica loaded to
96 % of its current, and latched off, and a diode copy of the follower holds the replica drain one Vgs above
vgp while vgp falls, so the loop takes over within its linear range.

False trip of the VGP detector
------------------------------

At ff_hot the detector tripped 5 ns after bias_en, before its load from VBN was up, and the pull-down stopped
with vgp at 1.6 V. The detector is now armed once a VBN tail finger beats 0.9 of a PMOS mirror unit, the armed
state is latched because VBN dips when its own boost ends, and before that only a weaker pull-down acts.

Latch race at the end of the window
-----------------------------------

The pull-down latch was first reset from BOOSTB, so when the window closed it briefly enabled the pull-down
again and vgp dropped by 16 mV. It is now reset in power-down only. The help latch of vbp is set only while the
detector is armed, and a dip of VBN first let the help run on, 11 % past the final value of vbp, so the armed
state is now latched.

Crowbar and leakage of the boost
--------------------------------

After the window, 20 uA flowed from the reset pull-up of the arming node through its VBN finger (691 uA became
711 uA at tt), so the finger now has a switch. In power-down, standard-Vt PMOS switches and gate outputs of the
boost added 1.5 uA at ff_hot. They are high-Vt, like every PMOS of the macro that is off in power-down, and the
bias cell now draws 0.14 uA in power-down at ff_hot (0.95 uA before the boost).

Boosted vgn off its final value
-------------------------------

The master of the vgn boost sees its own gate voltage as drain-source voltage, while its outputs see VDD minus
vgn, so the boosted vgn lies 3.4 % low at ss_cold and 2.4 % high at ff_hot. After the window vgn settles with
the time constant of the replica diode, which takes vgn to 2 % at 56 ns at ss_cold. A PMOS in the drain path of
the master narrowed the spread only from 5.8 to 3.8 points and was not kept. After the P fingers were widened,
the startup bench read 49.2 ns at ss_cold, inside the 50 ns row, so the spread is left as it is.

Re-arm current in the quiet windows
-----------------------------------

The chains that open a switch re-armed it through a 0.42 um by 1 um device, so the gate took about 30 ns to
return, and the gate charge came from VDDTX through the quiet windows after the falling edge. The pulse bench at
tt read 30 to 32 uA there against the 20 uA that marks a conducting tap, and no pulse counted as correct,
although no branch conducted (73 to 137 uA of VDDTX current 5 to 15 ns after the falling edge, under 4 uA on
the OUT pin). The weak device is now 2 um by 1 um and the gate returns within a few ns. The same run also showed
that the negative pulse after a positive one and the negative pulse after a negative one had differed by about
10 % in their first lobe, and with the faster re-arm both read the same.

Slot too long for the wider P fingers
-------------------------------------

The 8 um P current devices added drain capacitance on OUT, and the negative pulses at tt peaked at 3.24 GHz with
the 110 uA MCML tails, 2.85 to 3.08 GHz at fs_hot (pulse bench, schematic). The MCML tails and the replica tail
in the bias cell are now 6 um, about 130 uA, which raised the peaks at tt to 3.60 to 3.88 GHz in a hand run of the
pulse bench (vgp pre-set near its final value), while the lobe error at tt rose from 4.8 % to 9.1 %.

Enable latch open in the wrong phase
------------------------------------

The opener of the enable latch named its NOR output OPENB and its inverter output OPEN, so the latch was
transparent while CKP or FIRE8 was high and held only while both were low, the reverse of its purpose. At tt the
sequencer's POL_Q and TAP_EN arrive about 0.4 ns after the falling CLK edge, just after FIRE8 falls, and the
fault stayed hidden. At ss_cold FIRE8 falls 1.2 ns after CKP, the new polarity reached the drivers during the
re-arm, and the pulse bench read a 224 mV tail after each change of polarity and 2 correct pulses of 4. The
opener's outputs are swapped in the netlist and in the layout script. The same ss_cold run then read 24 to 29 mV
of tail and 4 correct pulses (pulse bench, schematic, hand run of the signoff deck).

Converter without level shift
-----------------------------

At ss_cold the converter's level-shift followers leave the sources of its amplifier pairs at about 20 mV, so the
amplifier tails sit in deep triode, FIRE takes 600 ps to rise and starts 0.7 ns after CKP. We tried two converters
that drive the amplifier pairs straight from the stage outputs, with 80 uA tails and 2 um mirrors (pulse bench,
schematic, hand runs of the signoff deck, enable latch already mended).

- Pairs of 2 um: FIRE1 comes 110 ps earlier at tt, but the doubled gate load on the stage outputs stretches the
  line from 25 to 37 ps a stage, and the peak falls to 2.59 to 2.93 GHz at tt. ss_cold reads 2.37 to 2.45 GHz.
- Pairs of 1 um: 31 ps a stage, 3.08 to 3.31 GHz and a 4.6 % lobe error at tt, 2.32 to 2.67 GHz and 79 % at
  ss_cold.

Neither was kept. The spread between the corners comes from the driver chains and from the headroom of the P
branches at 1.62 V, not from the line, which runs at 24 to 25 ps a stage at both tt and ss_cold.

vgp decoupling in proportion to the gate area
---------------------------------------------

With 16 units (28.8 pF) on vgp, 8/3 of vgn as the gate areas are, the startup bench read 294 ns at tt, 198 ns
at ss_cold, 45 ns at ff_hot, 83 ns at sf_hot and 50 ns at fs_hot (hand runs of the signoff deck). The vgp boost
trips about 20 mV above the final value and leaves the rest to the replica loop, which is slower with the larger
capacitor. vgp keeps 10 units (18 pF).

A third attempt ran after the drawn bias had been repaired (see "Drawn bias slower than its schematic"), with six
more 1.8 pF units between VGP and VDDTX added to a copy of the startup deck only, everything else drawn and
extracted. It read 47.5 ns at tt, 208 ns at ss_cold, 49.5 ns at ff_hot, 103 ns at sf_hot and 44.0 ns at fs_hot,
and VGP was the last net at ss_cold, sf_hot and fs_hot. Where the P replica has no headroom left the VGP loop has
little gain, and the larger capacitor then settles far too slowly, so vgp still keeps 18 pF.

Re-arm kick at ff_hot
---------------------

At ff_hot the pulse bench read 25 to 35 mV on OUT about 0.8 ns after each falling CLK edge, and two pulses of
four failed the idle check. The closing chains re-armed their switches through full-size devices (12 um P,
4 um N), and the half-nanosecond gate edge of the P branch switches of group A kicked their branch nodes
through the switch overlap, and the current devices passed the kick to OUT. Those re-arm devices are now 4 um P
and 1.5 um N, still far faster than the weak closing of the group switch that must follow them. The pulse bench
(schematic, hand run of the signoff deck) then read 17 to 27 mV at ff_hot and 14 to 22 mV at tt, with 4 correct
pulses at both.

Drawn core far slower than its schematic
----------------------------------------

The first whole-circuit run on the extracted pulse_core (pulse bench at tt, hand run of the signoff deck with
the merged extraction) peaked at 1.24 to 1.56 GHz against 3.50 to 3.67 GHz on the schematic, with a 24 % lobe
error and a 66 mV tail. The delay line ran at 66 ps a stage instead of 25 ps, and the first current step came
1.46 ns after the CLK edge instead of 0.66 ns. Each MCML output carries about 17 fF of wire across its 69 um slot
column, against the 3 fF that the schematic estimated and the few fF of gates that the stage drives, and CKP
carries 97 fF to the enable latch right of slot 8, which delays stage 1. The two notes below give the first part
of a repair, which stayed on branch fastcore because it had no whole run. The line is now a row of slices above
the columns (notes below and the layout notes), and only FIRE crosses to the columns.

Extraction too slow to simulate
-------------------------------

Magic writes every finger as its own transistor, 1,846 of them in pulse_core, and the steps bench took 11.4
minutes at tt on the extraction against about 2 minutes on the schematic. layout/merge_fingers.py merges the
parallel fingers back into 466 devices with nf fingers and summed junction areas, keeping all 2,246 wiring
capacitors, and the same bench took 2.1 minutes. Fifteen of the sixteen 50 % points of the two netlists agree within 5 ps. The
sixteenth (slot 4 of the negative pulse) lands on another crossing of a ringing step, 1,603 against 1,739 ps.
The merged netlist is the one that the whole circuit simulates.

Extracted converter slow on its own wiring
------------------------------------------

With the extracted core, FIRE1 crossed 1240 ps after the CLK edge against 513 ps on the schematic. A trimmed
deck of clkbuf, bias, the line and three converters from the schematic, with capacitors added per net, gave
most of the difference to OA and OB. They carried 11.5 fF of wiring, and each femtofarad costs about 20 ps there
because only the 40 uA tail slews them. On branch fastcore each amplifier sits at one end of the converter with
its output inverter, OA drops to 5.2 fF, and with a buffer for the latch clock the first step comes at 1.09 ns
instead of 1.46 ns (steps bench, extracted core, tt). That branch is not merged.

Chain rows of unequal height
----------------------------

The first layout with the latch clock buffer (branch fastcore) passed netgen but failed the sign-off LVS, which
found a device in slot 7's chain row that reached VDD only through the well. The buffer gave slot 1's chain row
two more tracks, so its VDD rail sat 1.2 um higher than in the other rows and the rails of slots 2 to 8 no longer
abutted the one that reaches the strap. Every chain row on that branch now keeps the two tracks, used or not.

Drawn bias slower than its schematic
------------------------------------

With clkbuf and bias run from their extractions as well, the startup bench read 71.4 ns at tt, 75.9 ns at
ss_cold and 83.2 ns at fs_hot, against 33.1 ns at tt with the schematic bias (signoff sim, extracted core in
both). Saving the boost nodes showed every stage of the boost starting late, and removing the extracted
capacitors from a copy of the deck located the cause. With all 1,752 wiring capacitors of bias removed the bench
read 35.6 ns at tt, with only those between inner nets removed 47.9 ns. The largest single nets were these.

- PG, the gate of the PMOS mirror, carried 114 fF. The 20 uA diode pulls it down from VDD, where the 30 units
  add little gate capacitance, so the wiring set the first few ns, and every ramp and every boost current started
  about 5 ns late. Without it the bench read 58.7 ns.
- The node of the arming comparator carried 79 fF. It weighs a tail finger against 0.9 of a PMOS unit, so only
  about 2 uA moves it, and it fell about 15 ns after VBN had settled. The VBP help waits for it. Without it the
  bench read 62.8 ns.
- The two nodes of the VBP help comparator carried 42 and 69 fF. With the first two nets repaired it still never
  flipped at tt and fs_hot, and LONG ended the help with VBP 10 % and 5 % above its final value.

Each of these nets ran a track across two or three strips and a lane between them. The arming comparator and the
enable devices of the mirror now sit at the end of the mirror strip, the VBP help comparator has a strip of its
own, and the input devices of the pull-down latch sit beside the VGP detector. PG dropped to 73 fF, the arming
node to 15 fF, the help comparator to 5 and 7 fF and the detector to 26 fF. The mirror diode also takes two
units at 40 uA, so PG falls twice as fast. The startup bench then read 48.9 ns at tt, 62.1 ns at ss_cold,
49.8 ns at ff_hot, 50.8 ns at sf_hot and 39.5 ns at fs_hot (signoff sim, clkbuf, bias and core extracted). With
the core layout that routes the driver chains from the core schematic it read 48.8, 60.7, 49.3, 52.0 and 40.3 ns,
so ``bias_startup_fast`` stays open. The stability bench kept 79.1 deg at tt and 79.5 deg at ss_cold, and the
wake bench at tt read 352 ns to the first pulse, a 0.01 % amplitude error and 2.7 mV at wake.

What is left is the timing of the boost itself. The ramps carry 100 and 82 fF of wiring, so BOOST and LONG end
about 6 ns later than on the schematic, and VGN at ss_cold settles only after BOOST, at 62 ns. Smaller ramp
capacitors (12 um and 8 um squares) brought tt to 46.0 ns but cut the VBP help off by LONG at fs_hot, which then
read 67 ns. VBP is the last net at tt, ff_hot and sf_hot. Its help ends when a comparator with a 1:2 pair flips,
and that point moved from about 80 % of the final VBP at fs_hot to 100 % at tt, because the offset of the pair and
the gain from VBP to the replica node both follow the corner. After the help the OTA settles VBP with a time
constant of about 6 to 15 ns. We tried a second variant, in which the help comparator compares the replica node
with a tap of the swing resistor (18.1 and 2.0 kohm) on a plain pair, a series PMOS on its output cuts the help
before the latch does, and the help current is doubled. On the schematic it read 23.9 ns at tt and 25.3 to 46.5 ns
over the other corners. Drawn, it read 47.8 ns at tt, 61.1 ns at ss_cold, 49.1 ns at sf_hot and 47.2 ns at fs_hot,
so it was not kept. In both drawn variants VBN also dips by about 1.6 % when LONG ends, which moves the swing
reference and the replica node together and leaves the last VBN crossing near 37 ns at tt.

Drawn tail in two fingers
-------------------------

The drawn MCML tail was two 3 um fingers at L = 0.5 um, which the merged extraction simulates as one device with
nf = 2. Alone at tt with VDS = 0.5 V it carried about 10 % less than the single 6 um finger of the schematic and
of the bias replica at the same gate voltage (105 against 117 uA at 0.9 V, hand run of the two devices), and the
steps bench on the extracted core read a line swing of 0.39 V against 0.48 V on the schematic (hand copy of the
signoff deck with the line outputs saved). The tail is now drawn as one finger, and the same copy of the deck
read 0.50 to 0.54 V on the extracted core.

Delay line as a row of slices
-----------------------------

The line is now a row of eight slices of 11 um above the middle of the slot columns, each with its stage, the
converter's followers and both amplifiers, and FIRE runs to the chain rows in one length for every slot. An MCML
output now carries 7.1 to 8.7 fF of wiring instead of 16.4 to 16.8 fF, OA 5.7 fF instead of 11.5 fF and CKP
42.5 fF instead of 97.4 fF, while FIRE grew from 38 to 43 fF to 49 to 55 fF. The steps bench at tt (hand copy of
the signoff deck with the line outputs and FIRE saved) gave these figures:

.. list-table::
   :header-rows: 1

   * - build
     - line, ps a stage
     - FIRE spacing, ps
     - first step, ps
   * - columns, extracted
     - 62.8
     - 66.2
     - 1,464
   * - slices, extracted
     - 39.5
     - 41.2
     - 1,231
   * - slices, stage at 1.5 times, extracted
     - 33.2
     - 36.0
     - 1,238
   * - the same with contact-wide stripes, extracted
     - 32.0
     - 34.8
     - 1,221
   * - the same with OA next to its PMOS row, extracted
     - 32.0
     - 34.2
     - 1,145
   * - stage at 1.0 times, schematic
     - 20.7
     - 19.5
     - 659
   * - stage at 1.5 times, schematic
     - 19.5
     - 18.4
     - 658

The line and FIRE columns are the mean spacing from the first to the eighth 50 % point, and the first step is
that of the positive pulse. The remaining wiring of
each output is about 30 um of metal: the stage drains, the follower gate, the next pair's gate, and the load's
drain, which crosses the whole channel of the middle strip on met3. The MCML stage now runs at 1.5 times the
bias replica (195 uA), which keeps the swing and draws 0.5 mA more. The power bench at tt on the extracted core
read 6.70 mW against the limit of 7 mW. The extracted line is still 1.6 times slower than the schematic.

Slice drawing
-------------

The first slice build failed LVS, which read the two NMOS of the termination and of the bias enable as PMOS.
Their rows were lifted to the height of the slice rows, but the implant and well still covered only the height of
the tallest device. A lifted row now covers its whole height. The first DRC run found met3 0.12 um apart where an
output jog and the FIRE drop passed the drain stubs of a load and of the FIRE inverter, and later, with
contact-wide stripes, where a PMOS gate contact came 0.55 um from its drain stripe. The jogs now sit 0.45 um past
the last terminal of their track, FIRE leaves under the inverter's own drain stub, and the gate contact keeps
0.65 um from the last stripe.

Wider FIRE inverter
-------------------

The FIRE edges on the extracted core rise in 390 to 500 ps (10 to 90 %) and FIRE7 and FIRE8 come 15 and 20 ps
later than the line, as they are still rising when the taps start to switch and VDD falls to 1.68 V. A FIRE
inverter of 1.2 and 4.5 um instead of 0.8 and 3 um moved FIRE1 from 937 to 946 ps on the extracted core and
from 455 to 496 ps on the schematic (steps bench at tt), because OA then carries the larger gates. It was not
kept. The edge follows the slow fall of OA, not the inverter.

Extracted converter at ss_cold
------------------------------

At ss_cold the amplifier tails of the converter have little current left, and OA falls at about 0.5 V/ns on the
extracted core. FIRE1 came 3.03 ns after the CLK edge against 1.33 ns on the schematic, and the FIRE spacing
ranged from 5 to 109 ps while the line ran at 29 to 32 ps a stage (steps bench at ss_cold, copy of the signoff
deck with the line outputs, FIRE, SP, SN and OA saved). FIRE trips only when OA is near 0.4 V, because the
inverter must charge the whole FIRE run. With OA and MA moved next to the PMOS row of amplifier A, OA fell from
7.0 to 5.7 fF and FIRE1 came at 2.76 ns (862 ps at tt instead of 933 ps), with FIRE spacing of 7 to 97 ps. An
inverter of 0.6 um NMOS and 4.5 um PMOS, which trips higher on OA, gave 2.77 ns and 11 to 88 ps at ss_cold and
843 ps at tt. It was not kept, because the change was small and moves the schematic's timing as well. The
spread at ss_cold comes from the slow OA, whose current the converter's schematic sets.

Faster stage against chains sized for the slower line
-----------------------------------------------------

With the MCML stage at 1.5 times the replica, the pulse bench on the schematic at tt peaked at 4.21 to 4.28 GHz,
but the lobe error rose to 31.0 % from the 15.6 % of the earlier stage (signoff sim), because the P and N chains
were sized against a line of about 21 ps a stage. At ss_cold the schematic read 1.04 to 3.39 GHz, 252 to 372 mV
and 88.4 % with the faster stage, and 1.03 to 3.28 GHz, 255 to 386 mV and 88.5 % with the earlier one (signoff
sim, pulse bench), so the negative pulses at ss_cold fail with either stage. The extracted core read 0.78 to
1.97 GHz at tt (1.97 GHz for the positive pulses, 266 to 544 mV, 86.5 %) and 0.93 to 1.00 GHz at ss_cold (240 to
457 mV, 2 correct pulses of 4). The faster stage is kept for the extracted line, and the chains need sizing
again against it.


Converter outputs apart over the corners
----------------------------------------

The first chains of equal structure took the NAND2 chains from FIRE and the NOR2 chains from the converter's
FIREB. FIRE comes through amplifier A, whose output is pulled down by its pair, and FIREB through amplifier B,
whose output is pulled up through its mirror. With the best sizes we tried (B pair 3.5 um, FIREB inverter
1.5/1.6 um) FIRE crossed after FIREB by 71 ps at tt, 29 ps at ss_cold, 118 ps at ff_hot, 74 ps at sf_hot and
12 ps at fs_hot in slot 1 (hand runs of a shortened steps deck on the schematic, bias nets held at the settled
values of the bias cell). Other B pair widths, mirror ratios and FIREB inverters left a spread of 84 to 195 ps.
At ff_hot the tail node of amplifier B sits high and OB idles at 0.44 V, so FIREB falls early. At ss_cold the
mirror turns on slowly and OB stalls near 0.9 V, so FIREB falls late. The NOR2 chains of slots 4 and 5 then
switched before the P branch of slot 1 at ff_hot, and a positive pulse began with N current. Each NOR2 chain now
makes its own FIREB from FIRE through an inverter, so both chains of a slot share amplifier A and its output
inverter. The converter keeps its sizes, and its FIREB stays unconnected.

Starved NOR2 stages
-------------------

The first balance at tt slowed the N closing chains by narrowing the NOR2 PMOS to about 3 um against an inverter
of 26 um behind it. The NOR2 output then took about 180 ps to cross, and the NOR2 chains moved by about 100 ps
against the NAND2 chains between ff_hot and ss_cold (hand runs as above). With the inverter in front, the
NOR2 PMOS are 7 to 43 um, and the inverter and NOR2 together take about 100 ps at tt. The N opening chains
still hold their step back with a small high-Vt inverter, whose edge takes 120 ps or more at tt.

Step skew with chains of equal structure
----------------------------------------

Every timed path now runs from FIRE through two pull-ups and two pull-downs. A chain whose gate falls is a NAND2
of FIRE and the enable and two inverters, a chain whose gate rises is an inverter, a NOR2 of its output and the
complementary enable, and two inverters, so it has one more stage. That stage sits on the side of the N closing
and P opening chains, where the P closing chains carry the slower P branch response. The NOR2 widths were set at
tt on the skew of each slot, and the NAND2 chains that open N switches on the spacing of the staircase.

With the N opening inverter of slots 6 to 8 at 4.2 um the steps bench gave 23.4 ps at tt, but the second lobe
of a positive pulse came out at 193 mV against 254 mV for a negative pulse (pulse bench, tt, lobe error 33.6 %).
At 3.6 um the lobe error was 14.9 % and the skew 26.3 ps, and at 3.2 um, which is kept, 5.6 % and 36.7 ps. The
runs of the kept chains (``signoff sim`` on the schematic, steps and pulse benches) gave:

========  ==========  ==========  ===========================
corner    step_skew   lobe error  step_skew before the rework
========  ==========  ==========  ===========================
tt        36.7 ps     5.6 %       42.1 ps
ss_cold   94.9 ps     64.4 %      58.8 ps
ff_hot    28.1 ps     20.4 %      31.0 ps
sf_hot    42.0 ps     6.8 %       51.2 ps
fs_hot    31.9 ps     17.5 %      30.9 ps
========  ==========  ==========  ===========================

With 8 fixed-seed mismatch samples at tt the steps bench read 21.4 to 83.3 ps.

Both rows stay open. Slots 1 to 3 and slots 6 to 8 share their chains, and the three slots of one chain pair
differ by up to 35 ps at tt, because the 50 % points of 4/30, 16/30 and 27/30 of the peak fall on different
parts of steps whose P and N shapes differ, so one width cannot bring all three together. The lobes of a pulse
follow the spacing of slots 5 to 8 more than the skew of one slot. At ss_cold the P group B barely reaches its
plateau before its branches open, and the second lobe of a negative pulse is 88 to 101 mV against 246 mV. Meeting
the rows needs a chain pair of its own for each slot and a P branch response that follows the N one over the
corners, which we have not reached. The small high-Vt inverter also holds slots 7 and 8 of a positive pulse
back by 77 and 95 ps at ss_cold, where the chains with a 4.2 um one read 44.2 ps at worst.

Gate routes that could not be made equal
----------------------------------------

With the chains of equal structure the layout build stopped in slot 1, where no two places gave the P and N
gates one length. The N closing chain's P device had shrunk from 150 to 110 um, so the GN1 track ended 9.8 um
left of the GP1 track, and with the landings 7 um apart the two sources had to lie 8 um apart in windows that
allow 5.5 um. The places are now searched over both sources in 10 nm steps, and the N devices of the falling
chain may be drawn first in the last-stage strip, which brings the two track ends together. Slot 1 then routes,
and pulse_core passes DRC and LVS (``signoff run signoff/pulse_core.toml --only drawn``).

Sleep glitch at sf_hot with the present core
--------------------------------------------

The whole run on 0faae0b (every cell extracted, line of slices, chains of equal structure) read 185 mV on the
port at sf_hot in the sleep bench, where PD rises 1 ns before a rising edge and that edge must send nothing. The
other corners read 2.4 to 3.0 mV, and every corner passed before the line and the chains changed. The cause is
not traced yet. The enables of the rising chains now come from the latch's complementary outputs (ENB, EPB), so a
race between the two enable polarities at the edge after tap_en falls is the first suspect. The row
sleep_idle_clock_low is pending.

Converter outputs that cross apart over the corners
---------------------------------------------------

The single-amplifier converter makes X through two inversions of its CMOS node Y and XB through one. With the
two paths balanced at tt, X crossed XB 16 ps late at ss_cold and 15 ps early at fs_hot (a converter bench of one
line stage, its converter and the first stages of one chain pair, schematic), and stronger cross-coupling did
not narrow that. The extra inversion is a PMOS edge on one side only, so the skew follows the P/N ratio. We now
balance the pull-down and pull-up halves of every path from Y to its switch gate, with the converter's own
stages counted, instead of asking X and XB to cross together. The steps bench prints the remaining X to XB
skew as ``xskew_ps``.

High-Vt timed stages in the chains
----------------------------------

The first rebuilt chains kept the PMOS that is off in power-down at high Vt, timed ones included. Balanced at tt,
the P and N paths of a slot then moved apart by up to 30 ps at ss_cold and 64 ps at ff_hot (chain bench with the
converter output stages, sixteen chains and the tap array, schematic), because a high-Vt PMOS has no NMOS
counterpart and follows temperature and supply differently. Every timed PMOS is now standard Vt and sits on a
gated rail (VDDG for the core stages, VDDTXG for the last stages) behind a high-Vt header that is off in
power-down. The closing paths then stayed within 8 ps of each other over the corners.

Two- and three-stage chains too slow at the switch gates
--------------------------------------------------------

With two inversions to open and three to close, and the X load held near 15 fF, the gate edges were 40 to 110 ps
(10 to 90 %) at tt, and the pulse bench at tt read 2.9 GHz and 227 to 250 mV (``signoff sim``, schematic). The
group switch of 270 um cannot be driven in two stages from a 6 um gate with 30 ps edges. The chains now have four
inversions to open and five to close. The gate edges are 25 to 40 ps at tt except the N closing edges (about
55 ps), and the same bench read 414 to 475 mV.

Re-arm crowbar of a starved first stage
---------------------------------------

The first way of closing the group B branches slowly at re-arm starved the pull-up of the first gate, so the last
stage's input ramped over tens of ns. The last stage then conducted from rail to rail for most of that time, and
the pulse bench at tt read 1.3 mA from VDDTX 20 ns after the falling edge, so two of four pulses failed the idle
check. The branch is now held by a pair in series: the rail-side device follows the chain and turns off fast when
the slot fires, and the device at the gate has its own gate ramped over nanoseconds by a small inverter pair.

Holding pair in the wrong order
-------------------------------

With the ramped device of the holding pair at the rail, its middle node floated at the rail between pulses and
shared its charge with the switch gate when the chain device closed, which lifted an N branch gate to 0.45 V
before its group switch had opened (chain bench, tt). The ramped device now sits next to the gate.

Driver leakage read as a conducting tap
---------------------------------------

At ff_hot the pulse bench read 61 uA from VDDTX between pulses, so no pulse passed the idle check, although no
tap conducted. The standard-Vt timed PMOS of the last stages leak about 0.18 uA/um there with the header on. The
header of the driver rail now takes its current from VDD, so VDDTX carries only the taps and their holding
devices.

Gated rails drooping within a pulse
-----------------------------------

With 11 pF on VDDG and 29 pF on VDDTXG the rails fell by 200 and 160 mV during a pulse at tt (steps bench copy
with the rails saved, schematic), and the later slots came up to 20 ps late. The rails now carry 52 pF and 97 pF,
most of it thin-gate NMOS capacitance at four times the density of MIM, and stronger headers.

Fingered devices in the 5 to 7 um bin at ff
-------------------------------------------

A chain device of 6.5 um in two fingers stopped ngspice at ff_hot with a negative Pclm in the bin of 5 to 7 um,
as the earlier note on model bins found for 6 um. Devices of 5 to 7 um in the chains are now single fingers.

Pulse too wide with the line at 195 uA
--------------------------------------

With the longer chains and 8 fF of estimated wiring on each line output, the pulse bench read 2.9 to 3.4 GHz at
tt and 2.4 to 2.8 GHz at sf_hot (``signoff sim``, schematic). The lobes were close to 80 ps apart, but the current
steps come through 30 to 70 ps edges, so the slot must be shorter than the 29 ps of the plan's linear model.
The stage now runs at 260 uA, twice the replica, and the same bench read 3.4 to 4.1 GHz at tt.

One 12 um tail stopped the steps bench
--------------------------------------

The stage tail drawn as one device of 12 um at L = 0.5 um stopped the steps bench at its first time step at tt
("timestep too small" at the VSS pin), while the pulse bench, which starts in power-down, ran. The tail is now
two devices of 9 and 3 um, and the steps bench runs.

Re-arm spikes of the branch switches
------------------------------------

At ff_hot the pulse bench read +60 and -50 mV on the port about 1.3 ns after each falling edge, so no pulse passed
the idle check. The branches of group A open at full speed at re-arm, and the gate edge kicks their branch nodes
through the switch, so the current devices pass that charge to OUT in 100 ps. Every switch but the group B
switches is now held by a ramped pair. A first set of ramps (about 1 ns for the branches of group A, a few ns
for the group A switches and the branches of group B) left 29 to 35 mV at ff_hot, because a ramped pair only
delays the edge once its device is wide. The ramps are now slower: on the chain bench at tt the branches of
group A reach half swing 0.9 to 1.7 ns after the converter output re-arms, the branches of group B 2.5 to 5.0 ns, and
the group A switches 3.6 and 6.6 ns, always after the switches they must follow (group B switches 0.7 and
0.9 ns).

Benches without a maximum step
------------------------------

The first attempt at shorter runs dropped the maximum step of ``.tran 1p T 0 10p`` so that the step would follow
the truncation error. A 20 ns stretch of the pulse bench then ran several times slower, not faster, because
ngspice limits the step to the print step (1 ps) when no maximum step is given. The long benches now run
``.tran 10p T 0 100p``: the step falls to a few ps at every edge and rises to 100 ps where the circuit is quiet.
The pulse bench at tt took 314 s against 1107 s, with vpp, peak, tail and lobe error within 1.5 mV, 0.02 GHz,
0.1 mV and 0.9 points of the 10 ps run (``signoff sim``, schematic, both with other runs sharing the cores).

Numerical ringing of the port current over long steps
-----------------------------------------------------

With the trapezoidal rule and steps up to 100 ps (or 50 ps), the mean port current over the quiet windows of the
pulse bench rose from 0.58 uA to 3.17 uA in one window at tt, and idle_current_ua from 1.80 to 4.07 uA, although
the waveform was unchanged to the eye: the rule's point-to-point ringing on the port current. The long benches now
integrate with Gear's method, which gave 1.80 uA again.

Faster N closing edges made the negative pulse wider
----------------------------------------------------

The N closing gates rise through 55 to 61 ps edges at tt, against about 30 ps for the P closing gates. Sizing the
last stages of the N closing chains for 35 ps edges, with the other stages retimed so that every path still took
195 ps in equal halves (chain bench), made the pulse bench read 3.04 to 3.82 GHz at tt and 2.21 GHz at worst at
ss_cold, against 3.27 and 2.35 GHz before, and a lobe error of 33.5 % at tt against 29.8 % (``signoff sim``,
schematic, 100 ps maximum step with the trapezoidal rule). The sharper edges set the small first steps of the
negative pulse apart, and its first lobe grew wider. That sizing was not kept. It is the fourth recorded attempt at
spectral_peak: the current steps of group B (the second lobe of either polarity) reach only -2.7 mA (positive
pulse) and -3.6 mA (negative pulse) on the port against +6.0 and +5.3 mA for the first lobe, so the second lobe is
set by the tap branches and their nodes (design review D3 and T5), not by the chains.

Stacked enables that part the closing paths over the corners
------------------------------------------------------------

With the static enable device of each NAND2 and NOR2 as wide as the device that X or XB drives (6 um), the P and N
closing paths of a slot parted by up to 10.5 ps at ss_cold and 6.1 ps at ff_hot (chain bench), because a stacked
PMOS loses more than a stacked NMOS at low supply and cold. The enable devices are now 18 um, so the stack acts
as one device, and the closing paths agree within 3.6 ps at every corner. The retimed chains gave, in the pulse
bench (``signoff sim``, schematic), a lobe error of 23.9 % at tt, 75.7 % at ss_cold and 12.6 % at sf_hot
against 29.0, 80.2 and 18.3 % (the last from the CI run on d5cbb6d, with 10 ps steps), and 261 mV at worst at ss_cold against 246 mV, while the lowest spectral peak
fell from 3.25 to 3.18 GHz at tt and from 2.35 to 2.26 GHz at ss_cold. They were kept for the symmetry and the
swing; the peak stays open.

Clock tree of clkbuf_8 for eleven registers
-------------------------------------------

The first run of the stock flow on the sequencer let the tree builder pick its buffers, and it fed the eleven
registers through eleven clkbuf_8. With that netlist as kit cells in the standby bench, the supply at ff_hot read
13.3 uA while CLK ran in power-down (2.8 uA with CLK stopped; ``signoff sim``, schematic core), against the
architecture's 3 uA for the logic with only the synchroniser clocked. The flow now builds the tree from clkbuf_1
in one cluster, and the same bench read 5.5 and 2.8 uA.

Power-up states that PD did not reset
-------------------------------------

The wake, tap, count, polarity and bias-hold registers were clocked only by the gated falling-edge clock, whose
enable is bias_en. A register set that powered up with bias_q low lost bias_en at the first rising edge in PD,
the clock gate's latch held it low, and PD never reached the other registers. After the release they carried
on from their power-up values: 112 of the 512 power-up states woke with the wrong number of masked edges with
MASK = 4, and 8 of them never sent a pulse (``test_powerup`` of the sequencer bench). The Icarus reset test had
passed because registers that start at X give the gated clock edges that clear them. bias_en low now clears the
wake, tap, count and polarity registers asynchronously. In every state that the sequencer reaches from a reset,
those registers are already clear when bias_en falls, so the clear changes nothing in operation, and the bench
reads no wrong wake.

Half a pulse when PD rose shortly before a rising edge
------------------------------------------------------

The sequencer cut tap_en through a latch that was open while CLK was low, so that PD raised while CLK was low
stopped the next rising edge. With the routed sequencer as kit cells in the whole circuit, PD raised within about
a nanosecond of a rising edge dropped TAP_EN a few hundred picoseconds before CKP closed the core's enable latch.
EP and EPB, which each drive the static enables of four chains, were still swinging when the slots fired, so the
P chains of the first lobe and the N chains of the second saw different enables and the edge sent its first lobe
alone (+235/-80 mV against +272/-173 mV at tt with PD 0.8 ns ahead, on the sequencer before the power-up reset
repair). The race bench at tt on the sequencer of that repair read the same with PD 0.5 ns ahead: a partial
pulse, and nothing at 0.8 and 1.2 ns. The PD latch is gone, and tap_en is the tap register itself, which moves
only just after a falling edge. PD is therefore sampled at the falling edge, like POL, and the core's enables
settle half a period before any slot fires.
