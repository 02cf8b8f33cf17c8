Layout of pulse_core
====================

A klayout.db script draws pulse_core at build time. Every device is placed by hand in rows, and each net between
rows has its own met2 track. Lower rows reach their tracks on met1 and upper rows on met3, so the two never cross.

Floor plan
----------

- Eight slot columns of one width. Each holds its MCML stage, its converter, the core part of both driver chains
  and, at the bottom, the last stages of both chains on the tap rails.
- The enable latch, the line termination and the bias enable sit right of the eighth column.
- Below the last stages the tap groups form two pairs. Each pair is an N group and a mirrored P group whose gate
  ends face each other, left of the slots that it serves. Pair A lies under slots 1 and 2, pair B under slots 4
  to 6.
- The decoupling is 60 MIM units in five rows under the tap row and six tap rail units in the tap row itself, two
  between the pairs and four right of pair B.

Driver chains
-------------

We read the chain devices (w, l, nf and model) from the tap driver netlist each time the layout is built, so a
change of size there needs no change of the script. A device that no longer fits its row stops the build with
its name and the room left. Chain devices wider than 6 um a finger are drawn in more fingers than the netlist
gives, so that no diffusion lies far from a tap. Seven devices are affected, the widest being XI22 of the open
chains (14 um in three fingers). Their extracted fingers take the model bin of the finger width, not of the
total.

Gate routes
-----------

The P and N gate of a slot leave their last stage at places chosen so that both have one length from the last
drain of the driver's track to the landing on the tap group. The landings of a pair are symmetric about its
middle. The branch gates land from above on their met3 ties, the group switch gates on their tracks past the
last tie. Lengths are equal within 10 nm.

.. list-table::
   :header-rows: 1

   * - slot
     - routed length, um
     - extracted wiring of N gate, fF
     - extracted wiring of P gate, fF
   * - 1
     - 61.8
     - 64.4
     - 55.6
   * - 2
     - 105.1
     - 76.0
     - 69.0
   * - 3
     - 147.9
     - 78.0
     - 71.0
   * - 4
     - 183.2
     - 58.2
     - 82.7
   * - 5
     - 61.1
     - 49.8
     - 40.6
   * - 6
     - 94.2
     - 55.1
     - 90.8
   * - 7
     - 138.2
     - 69.2
     - 104.8
   * - 8
     - 182.3
     - 72.8
     - 101.1

The wiring capacitance is the sum of Magic's coupling capacitors on each gate net, in-cell wiring included. It
still differs by up to 36 fF between the two gates of a slot, because the parts inside the last stages and the
tap groups are not alike.

Results
-------

Checked with the sign-off tool's drc, lvs and pex checks against the schematic of main at 2900ddc, with the
estimated wiring capacitors removed.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - area
     - 129,041 um2
   * - drc
     - no violation, KLayout deck and Magic full rules
   * - lvs
     - 533 devices and 14 ports match
   * - wiring capacitance
     - 10,769 fF in all, 205 fF on OUT

Open
----

- The decoupling does not sit over the devices yet. The strips use met3 for their upper rows and lanes, which
  the MIM bottom plates need.
- The gates of a slot have one routed length, not one capacitance.
