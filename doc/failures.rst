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
current have to be sized again for the larger capacitor. That change belongs to the bias block and is open
(``wake_amplitude`` in ``signoff/pending``).

First pair at MASK = 0
----------------------

With MASK = 0 the first pulse comes 50 ns after bias_en. In the mask0 bench at tt the first pulse, commanded
positive, had a negative first lobe and a spectral peak at 1.08 GHz, and the lobe error of the pair was 318 %.
Both pulses stayed above 150 mV (299 and 632 mV), but about 62 uA flowed from VDDTX between them. At the first
unmasked edge vbp was 40 % and vgn 24 % below their final values, and vgp was at 1.14 V against its final 0.23 V.
The start-up boost that brings every bias net within 2 % in 50 ns is not built yet, so ``mask0_mirror`` stays
open.
