Output stage layout
===================

tx_outstage is the one drawn block of sst_tx. layout/tx_outstage.tcl draws it in Magic on the kit's
technology, and `make layout` writes build/layout/tx_outstage.gds, the extraction that the benches
simulate (build/layout/tx_outstage.spice) and the two plots below. Neither the GDS nor the
extraction is committed.

.. image:: layout_tx_outstage.png

The block is 560 by 37.7 um (21082 um2). The txp half is drawn left of the axis and the txn half is its mirror
image, so the two pads see the same wiring and the shunt legs of both pads reach vmid over the same
length. Each half holds its pad landing on TopMetal2 at the outer end, then the six segments s15,
s8, s4, s2a, s2b and s1 as vertical slices, largest next to the pad, then its rhigh leg of the vmid
divider and two 27 um MIM squares at the axis.

.. image:: layout_tx_outstage_s8.png

A slice (s8 above) runs from top to bottom as follows:

- the vddtx rail, an n-tap strip under metal1 and metal2
- the pull-up base and binary rows, whose sources run up to the rail and whose drains meet on a
  metal2 bus
- the gate channel, where each finger group's poly bar drops on metal1 to its own metal2 track and
  the track carries the port label at the slice edge
- the pull-down rows, mirrored about the channel
- the vss rail, a p-tap strip
- the series rppd and the shunt rppd, joined at the top to the inner node by two metal3 straps
- a via stack from the series resistor up to the pad bus on TopMetal2
- the shunt NMOS row, the vmid bus and the shunt PMOS row in its own n-well with a vddtx tap at the
  bottom

Narrow fingers (0.16 to 0.18 um) get a wider diffusion around each contact, with 0.15 um from contact
to gate. The s15 base finger is 2.81 um wide because 2.8125 um is off the 5 nm grid.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - result
     - run
   * - DRC, the kit's KLayout deck
     - no violation
     - `signoff run signoff/tx_outstage.toml`
   * - LVS, Magic and netgen against cells/tx_outstage.sch
     - 144 devices and 120 ports match
     - same run
   * - devices after extraction, a multi-finger transistor once
     - 144 (limit 150)
     - tests/test_outstage.py
   * - capacitance of each pad and gate port against its twin in the other half
     - within 0.1%
     - tests/test_outstage.py
   * - wiring capacitance of each pad
     - 33.1 fF
     - tests/test_outstage.py, Magic's extraction

Magic's own DRC, which layout/tx_outstage.tcl runs and prints, flags the TopMetal1 strap that leaves
each MIM top plate for vmid (MIM.e, metal6 near an unrelated MIM). The strap is the plate's own net,
and the kit's KLayout deck, which is the sign-off deck, finds no violation there.

The extraction is capacitance only. Wire resistance is not simulated. The largest series wire is
the pad bus, which is TopMetal2 (0.011 ohm per square, against 0.088 for metal4) over the whole
half, so the bus itself adds under 1 ohm to the s1 leg at the far end.
