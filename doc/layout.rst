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
  ends face each other, left of the slots that it serves. Pair A lies under slots 1 and 2, pair B under
  slots 5 and 6.
- In each group the group switch row lies between the unit fingers and the rail that it switches. A P unit finger
  steps its diffusion from the 9 um switch down to the 8 um current device halfway across the branch node.
- The decoupling is 60 MIM units in four rows under the tap row and six tap rail units in the tap row itself,
  placed between the pairs and then right of pair B as far as they fit.

Driver chains
-------------

We read the chain devices (w, l, nf and model) from the tap driver netlist each time the layout is built, so a
change of size there needs no change of the script. A device that no longer fits its row stops the build with
its name and the room left. Chain devices wider than 6 um a finger are drawn in more fingers than the netlist
gives, so that no diffusion lies far from a tap. Their extracted fingers take the model bin of the finger width,
not of the total. The slot columns are as wide as the widest row of chain devices needs, 69.4 um with the sizes
of the present netlist.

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
     - 93.8
     - 69.8
     - 73.8
   * - 2
     - 163.8
     - 85.7
     - 93.0
   * - 3
     - 233.9
     - 92.7
     - 99.7
   * - 4
     - 269.2
     - 77.7
     - 131.2
   * - 5
     - 95.1
     - 55.7
     - 58.2
   * - 6
     - 128.2
     - 64.6
     - 137.3
   * - 7
     - 198.2
     - 84.1
     - 157.0
   * - 8
     - 268.3
     - 92.4
     - 153.8

The wiring capacitance is the sum of Magic's coupling capacitors on each gate net, in-cell wiring included. It
still differs by up to 73 fF between the two gates of a slot, because the parts inside the last stages and the
tap groups are not alike.

Results
-------

Checked with ``signoff run signoff/pulse_core.toml --only drc,lvs,pex`` against the present schematic, with the
estimated wiring capacitors removed (``make layout`` writes that copy to ``build/lvs/``). The gate table above
and the wiring figures come from the same checks one netlist earlier, before the MCML tails went from 5 to 6 um.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - area
     - 175,590 um2
   * - drc
     - no violation, KLayout deck and Magic full rules
   * - lvs
     - match, 14 ports
   * - wiring capacitance
     - 12,491 fF in all, 254 fF on OUT, 29 to 31 fF on each delay line output

Open
----

- The decoupling does not sit over the devices yet. The strips use met3 for their upper rows and lanes, which
  the MIM bottom plates need.
- The gates of a slot have one routed length, not one capacitance.
- Each delay line output crosses its column twice on met2, to the next stage and to the converter, and carries
  about 30 fF against the 3 fF of the schematic's estimate. The extracted core of an earlier state of this layout
  was about 0.8 ns slower to the first step than the schematic at tt, so the steps bench's 2 ns window missed the
  last steps.
