Layout
======

These notes describe the pulse_core that was drawn for the previous converter and chains. The present schematic
(one amplifier a converter, chains of four and five stages, gated driver rails) is not drawn yet, so the build
draws only clkbuf and bias, and ``layout/pulse_core.py`` stays as the starting point of the new drawing.

A klayout.db script draws pulse_core at build time. Every device is placed by hand in rows, and each net between
rows has its own met2 track. Lower rows reach their tracks on met1 and upper rows on met3, so the two never cross.

Floor plan
----------

- Eight slot columns of one width. Each holds the core part of both driver chains of its slot and, at the
  bottom, their last stages on the tap rails. The enable latch sits right of the eighth column.
- The delay line lies above the columns and is centred on them. It is a row of eight identical slices, one for
  each slot, followed by the termination and the bias enable. The FIRE routes run between the line and the chain
  rows.
- Below the last stages the tap groups form two pairs. Each pair is an N group and a mirrored P group whose gate
  ends face each other, left of the slots that it serves. Pair A lies under slots 1 and 2, pair B under
  slots 5 and 6.
- In each group the group switch row lies between the unit fingers and the rail that it switches. A P unit finger
  steps its diffusion from the 9 um switch down to the 8 um current device halfway across the branch node.
- The decoupling is an array of MIM units, 15 to a row, under the tap row and six tap rail units in the tap row
  itself, placed between the pairs and then right of pair B as far as they fit.

We read the unit count of each decoupling net (tap rails, damping, vgn and vgp) from the decap netlist at build
time. Tap rail and damping units fill the array from the top left, vgp units the bottom rows from the left and vgn
units the rest from the bottom right, so each net stays one connected region. With vgp at 16 units the array
grows by one row, to about 198,000 um2 in all, and stays DRC clean and LVS matched.

Tap port
--------

OUT never enters the channel of a tap group. Each drain stripe rises on its own via stack to a met4 strap over the
current devices, and a met5 strap lies on top. The straps of all four groups are at one height, so the two groups of
a pair are joined straight across their gate landings. Between the pairs the met5 link rises over the tap row
units, because their met4 plates would otherwise lie under it.

A branch node carries no current along its stripe, since switch and current device share the diffusion. Its
stripe is contacted only at the channel end, which keeps it away from the OUT stripes on either side.

Delay line
----------

Each slice holds one MCML stage and its converter in three strips of one width, 11.0 um:

- amplifier B of the converter and the follower supply switch on top;
- the MCML stage, both followers of the converter and the SN idle pull in the middle;
- amplifier A and the two level-shift sinks below.

The rows are lifted, so a short device sits against the channel beside a tall one and keeps short terminals. The
slice devices have source and drain stripes as wide as a contact (0.3 um), so their junctions are those of the
schematic and the slice stays narrow. The MCML tail is one 9 um finger, as in the schematic and in the bias
replica, because two fingers at L = 0.5 um carry about 10 % less at the same VBN.

A stage output runs on its met2 track past the follower gate and jogs on met3 to the input track of the next
slice, just past its last terminal. The pair of each stage sits at the left of its slice, so an output is about
one slice long. The eighth stage drives the termination, whose inputs sit where a stage has them, so all eight
outputs are drawn alike. SP, SN and FD reach the amplifier strips on met3 lanes at the left of the slice, where
the PMOS rows leave room, with FD between SP and SN. VBN, VBP, BIAS_EN and BIAS_ENB run straight through the
abutting slices, and VBN and BIAS_ENB join their three strips right of the termination. Nets that swing against
each other (SP and SN, OA and MA) have a still track between them, and OA and MA lie next to the PMOS row of
amplifier A, which holds most of their terminals.

FIRE routes
-----------

Only FIRE leaves a slice. It drops from the drain of the PMOS inverter of amplifier A and runs to the FIRE
track of its chain row on met4, with its vertical runs on met3. Every FIRE has the same length, with 204.4 um
of horizontal runs. Slots 1 and 8 run straight to their columns, and a slot nearer the middle first runs away from its
column and then turns back, each run on a level of its own. The levels lie 2.8 um apart and are ordered so that
no two vertical runs meet.

CKP runs from the first stage over the FIRE routes to the enable latch and no longer passes the chain rows.

Driver chains
-------------

We read the chain devices (w, l, nf and model) from the tap driver netlist each time the layout is built, and
which chains serve a slot, with their FIRE and enable nets, from the core netlist, so a change of size or of
chain there needs no change of the script. The enables of both polarities (EN, EP, ENB, EPB) run through every
chain row to the latch. A device that no longer fits its row stops the build with
its name and the room left. Chain devices wider than 6 um a finger are drawn in more fingers than the netlist
gives, so that no diffusion lies far from a tap. Their extracted fingers take the model bin of the finger width,
not of the total. The slot columns are as wide as the widest row of chain devices needs, 69.4 um with the sizes
of the present netlist.

Gate routes
-----------

The P and N gate of a slot leave their last stage at places chosen so that both have one length from the last
drain of the driver's track to the landing on the tap group. The landings of a pair are symmetric about its
middle. The branch gates land from above on their met3 ties, the group switch gates on their tracks past the
last tie. Lengths are equal within 10 nm. The horizontal runs lie 1.6 um apart. The two places are searched in
10 nm steps over the free parts of the column. Where the two gate tracks of a slot end far apart, because one
chain's last devices are much wider than the other's, the N devices of the falling chain are drawn first.

.. list-table::
   :header-rows: 1

   * - slot
     - routed length, um
     - extracted wiring of N gate, fF
     - extracted wiring of P gate, fF
   * - 1
     - 93.8
     - 70.9
     - 74.3
   * - 2
     - 163.8
     - 83.6
     - 87.6
   * - 3
     - 233.9
     - 84.9
     - 88.8
   * - 4
     - 269.2
     - 64.0
     - 123.2
   * - 5
     - 95.1
     - 55.9
     - 58.1
   * - 6
     - 128.2
     - 62.4
     - 132.1
   * - 7
     - 198.2
     - 76.5
     - 145.9
   * - 8
     - 268.3
     - 79.3
     - 146.0

The wiring capacitance is the sum of Magic's coupling capacitors on each gate net, in-cell wiring included. It
still differs by up to 70 fF between the two gates of a slot. Most of the difference is the P gate's coupling to
VDDTX inside its tap group, where the switch gate buses run over the well.

Results
-------

We check with ``signoff run signoff/pulse_core.toml --only drc,lvs,pex`` after ``make layout``. The
capacitances are the sums of Magic's coupling capacitors on each net in the extracted netlist, which the merged
netlist ``build/extracted/pulse_core.merged.spice`` keeps unchanged. Device junctions are not part of them. The
first column is the layout with one slot column for each stage and converter.

.. list-table::
   :header-rows: 1

   * - item
     - slot columns
     - slices
   * - area
     - 179,080 um2
     - 219,630 um2
   * - drc
     - no violation
     - no violation, KLayout deck and Magic full rules
   * - lvs
     - match, 14 ports
     - match, 14 ports
   * - wiring capacitance in all
     - 12,189 fF
     - 11,302 fF
   * - OUT
     - 130 fF
     - 130 fF
   * - each delay line output
     - 16.4 to 16.8 fF
     - 7.1 to 8.7 fF
   * - CKP
     - 97.4 fF
     - 42.5 fF
   * - OA of each converter
     - 11.5 fF
     - 5.7 fF
   * - SP and SN of each converter
     - 8.3 to 8.9 fF
     - 13.4 to 14.4 fF
   * - FIRE
     - 38.4 to 43.4 fF
     - 49.0 to 55.0 fF

The steps bench at tt (a copy of the signoff deck that also saves the line outputs and FIRE) gave 32.0 ps a stage
on the extracted line and 19.5 ps on the schematic, and the first current step of the positive pulse came
1,145 ps after the CLK edge against 658 ps. At ss_cold the extracted line ran at 31.2 ps a stage against
19.2 ps, but FIRE1 came 2.76 ns after the edge against 1.33 ns. Each output still carries about 30 um of metal: the stage drains,
the follower gate, the next pair's gate, and the load's drain, which crosses the whole channel of the middle
strip on met3.

Of the 130 fF on OUT, about 21 fF is the met5 link between the pairs and 54 fF lies in each pair. Inside a pair
the largest parts are the group node stripes next to each OUT stripe (20 fF), the substrate and wells (13 fF)
and the P bias gates (3 fF). The drains on OUT have 165 um2 of junction area and 720 um of perimeter in the
extraction, against 96 um2 in the schematic, because the drawn drain stripes are 0.5 um wide where the schematic
takes 0.29 um.

Open
----

- The decoupling does not sit over the devices yet. The strips use met3 for their upper rows and lanes, which
  the MIM bottom plates need.
- The gates of a slot have one routed length, not one capacitance.
- OUT is still above its 40 fF budget. Narrower drain stripes would take off junction and wiring together, and
  moving pair B next to pair A would save most of the link at the cost of longer gate routes for slots 5 to 8.
- The extracted line runs at 32 ps a stage against 19.5 ps on the schematic.
- SP and SN carry about 14 fF each, most of it on the lanes across the slice. The converter takes about
  0.64 ns at tt and 2.4 ns at ss_cold from the line output to FIRE on the extracted core, against 0.28 and
  1.07 ns on the schematic.
- FIRE rises in 390 to 500 ps at tt, and FIRE7 and FIRE8 are still rising when the taps start to switch.
- The space beside the line, above the FIRE routes, is empty.

Clock buffer
------------

``layout/clkbuf.py`` draws clkbuf as one strip, the nine NMOS in the lower row and the nine PMOS in the upper
row in the order of the schematic, with a met2 track for each net between them. Like the driver chains of
pulse_core, the devices and their sizes are read from ``spice/clkbuf.spice`` at build time. The rows, strips and
vias are those of ``layout/pulse_core.py``, which ``layout/rows.py`` imports and extends for the leaf cells, so
the pulse_core script is unchanged. XA32 is drawn in its two fingers and every other device in one.

.. list-table::
   :header-rows: 1

   * - port
     - where
   * - CLK, BIAS_EN, CKP, CKN
     - met2 track, labelled at its right end
   * - VDD, VSS
     - met1 rail of the PMOS and of the NMOS row

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - size
     - 18.6 um by 18.1 um, 337 um2
   * - drc
     - no violation, KLayout deck and Magic full rules
   * - lvs
     - match, 18 devices and 6 ports
   * - extracted wiring (``clkbuf.wiring_fF``)
     - 60.2 fF

The results come from ``signoff run signoff/pulse_core.toml --only drc,lvs,pex`` after ``make layout``.
``doc/clkbuf.png`` shows the cell.

Bias
----

``layout/bias.py`` draws bias as eight strips stacked from the bottom up, each an NMOS row under a PMOS row with
its own channel, the same rows as in clkbuf. The devices and their sizes come from ``spice/bias.spice`` at build
time, with bias_core flattened into bias, and the script names the strip of each device. Devices wider than
6 um are split into equal fingers, so the large followers and switches share their diffusion. A device that is
placed twice or not at all stops the build.

.. list-table::
   :header-rows: 1

   * - strip
     - NMOS row
     - PMOS row
   * - mirror
     - the 15 reference units on IBIAS (8/1, two fingers each), then the arming comparator and the mirror enable
     - the 30 PMOS mirror units on PG, then the 0.9 unit of the arming comparator and the mirror power-down pull
   * - tails
     - the 19 tail fingers on VBN, the MCML replica tail and the sink of the VGP pull-down
     - OTA loads, replica load, VBP help and power-down pulls
   * - ota
     - OTA pair and current mirror, replica pair, follower, drain preset, detector, VGP pull-down, latch inputs
     - P tap replica beside the detector copy, preset switches, enable inverter, latch inputs
   * - compare
     - the VBP help comparator with its two tail fingers and the gate that ends the help
     - its loads and second stage
   * - vgn
     - N tap replica beside its six boost copies
     - the six boost output switches and mirror outputs
   * - window
     - boost window, VBN boost, master sinks of the VGN boost
     - the same, with the master mirror
   * - control
     - help, arming and pull-down latches of bias_core
     - the same
   * - tap_rails
     - Xgnoff on VSSTX
     - Xgpoff on VDDTX

Matching
~~~~~~~~

Every set of mirror or replica units lies side by side in one row, in one orientation. The PMOS units, the
reference units, the VBN tail fingers and the master sinks have a dummy of their own size at each end of their
run, and the OTA pair and its loads have low-Vt dummies on both sides. The dummies are shorted to their rail, so
LVS drops them. The P tap replica and the detector copy that trips the VGP pull-down sit next to each other, as
do the N tap replica and its six boost copies.

Wiring
~~~~~~

Each net has one met2 track in every strip that uses it. A net that leaves its strip reaches the others on a
met3 lane in a margin right of the strips. Lanes that do not overlap share a column, so 41 lanes take 26 columns
and the margin is 19.0 um wide. A track and its lane add some 50 to 100 fF to a net, which the start-up boost
cannot afford on its slow comparator nodes, so each of them lies within one strip (failure notes, "Drawn bias
slower than its schematic"). The script draws the strips once to find where the lanes run and then again at
their final width. VDD and VSS leave every strip on met1 to two met2 straps on the left side.

Passives
~~~~~~~~

The two resistors stand in a column left of the straps and the four MIM capacitors in a column beyond, each as
close to the strip that holds its net as the others allow. Xcvbp (VBP, 31 um) lies beside the OTA strip and the
ramp capacitors beside the boost window. A top plate reaches its lane on met4 over the strips, and a bottom plate
reaches its strap on met3 clear of the resistor pads. The resistors are straight res_high_po_0p35 bars with the
heads of the kit's device generator. Their bodies lie on the substrate, which is VSS, as in the schematic.

Tap rails
~~~~~~~~~

Xgnoff has its body on VSSTX and Xgpoff on VDDTX. Their strip runs on the tap rails with its own n-well, and
81/53 covers its NMOS row, so that its substrate tap does not short VSSTX to VSS.

.. list-table::
   :header-rows: 1

   * - port
     - where
   * - IBIAS, BIAS_EN, VBN, VBP, VGN, VGP
     - met3 lane, labelled halfway along it
   * - VDD, VSS
     - met2 strap on the left
   * - VDDTX, VSSTX
     - met1 rail of the tap rail strip

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - size
     - 143.2 um by 207.3 um, 29,680 um2
   * - drc
     - no violation, KLayout deck and Magic full rules
   * - lvs
     - match, 263 devices and 10 ports
   * - extracted wiring (``bias.wiring_fF``)
     - 2,928 fF
   * - VBN, VBP
     - 150 fF, 147 fF
   * - VGN, VGP
     - 177 fF, 105 fF
   * - PG, arming node, help comparator output
     - 73 fF, 15 fF, 5 fF

The results come from ``signoff run signoff/pulse_core.toml --only drc,lvs,pex`` after ``make layout``. The
net capacitances are the sums of Magic's coupling capacitors in
``build/signoff/pulse_core/netlists/bias.spice``. ``doc/bias.png`` shows the cell.

Open items of the leaf cells:

- The units of a mirror are grouped by output, not interleaved, so a gradient across the row reaches the
  outputs unequally. The mirror row is 85 um long.
- The resistors have no dummy bars.
- About half the height of the stack is channel. The strips could share tracks between nets that do not
  overlap, as the lanes do.

Extraction in the whole circuit
-------------------------------

``make layout`` also extracts pulse_core with ``signoff extract`` and merges its parallel fingers back into
multi-finger devices (``layout/merge_fingers.py``), because Magic writes each of the 1,842 fingers as its own
transistor and the benches then run about five times slower. The merged netlist keeps every wiring capacitor,
and ``signoff/kutpulse.toml`` names it as the extraction of pulse_core, so the whole-circuit benches run the
core as drawn. The schematic no longer carries estimated wiring.
