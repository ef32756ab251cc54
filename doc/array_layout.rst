Array layout
============

The 16 x 16 array and its 32 LWL drivers are drawn as one cell, ``array``, by a short
klayout.db script, ``layout/array.py`` (``make layout`` writes ``build/gds/array.gds``). The
script draws one bitcell, one LWL driver and one tap-row piece for each by hand, under the
ordinary logic rules of sky130A, places them and flattens the result. It knows only this
array. The device sizes are those of ``cells/bitcell_half.spice`` and
``cells/lwl_driver.spice``, unchanged.

.. image:: array_layout.png

Bitcell
-------

The cell is 5.30 x 1.50 um (7.95 um2). The two halves are mirror images about the cell's
vertical centre line. Each half has one vertical n diffusion at the outer edge, holding the
pull-down (0.84/0.15) and above it the access device (0.42/0.3), and one p diffusion in the
n-well strip at the centre for the pull-up (0.42/0.3). The supply contacts sit on the bottom
edge and the bitline contacts on the top edge, so that the mirrored row above or below
shares them.

A mirror-symmetric cell cannot cross-couple its inverters in two layers without one
exception, because the two connections would meet on the centre line. We keep the devices
symmetric and break the symmetry only in the gate stubs: A's gate ends in a low poly pad,
B's rises to a high one, so Q runs on li at the top of the cell and QB on li below it, and
the two pass each other. The word line is one poly line across the row, strapped to LWL on
met1 at the centre of each cell.

Metal use
---------

=========  ============================================================================
Layer      Use
=========  ============================================================================
li         cell wiring, contacts, tap contacts
met1       LWL along each row, supply straps in the tap rows, pads of the via stacks
met2       BL and BLB, VSS on every column edge, VDD on every column centre, BSEL
met3       GWL0 to GWL15 along the rows, across both blocks
=========  ============================================================================

Every bitline has VSS on its outer side and VDD on its inner side, at the same spacing in
every column, so BL and BLB see the same neighbours. The outermost columns keep their VSS
line at the array edge, which shields them as the neighbouring pair shields the others.

LWL driver and tap rows
-----------------------

Each block has its column of drivers at its left edge, one per row on the cell's 1.50 um
pitch, mirrored like the cell rows. A driver is 11.60 um wide: the three pfets on the left
in one n-well, then the inverter's nfet and the NAND's nfet stack. The 2 um pull-up is one
device. GWL drops from met3 to the two GWL gates, and BSEL comes down from two met2 lines
at the driver's sides, which are joined in the tap rows.

A tap row below row 0 and another above row 15 hold the n-well and substrate ties, the VSS
and VDD straps on met1 that join every column's supply lines, and the BSEL strap of each
driver column. Every port is labelled on metal in the top cell: GWL on met3 at the left
edge, BL, BLB and BSEL on met2 at the bottom edge, VDD and VSS on the met1 straps.

Results
-------

The figures below are from ``signoff run signoff/array.toml --only drc,lvs,pex`` and
``signoff extract signoff/array.toml array`` on the layout as committed.

================================  ===================  =================================
Item                              Budget or estimate   Drawn and extracted
================================  ===================  =================================
Bitcell area                      15 um2               7.95 um2
Array with drivers and tap rows   4,500 um2            3,022 um2 (108.3 x 27.9 um bounding box)
DRC, KLayout deck and Magic full  zero errors          zero errors
LVS against cells/array.spice     match                match (1,728 devices)
Bitline wire capacitance          4.5 fF (45 um)       7.0 fF (BL_L0)
LWL wire capacitance              4.5 fF (45 um)       15.8 fF (LWL_L0)
GWL wire capacitance              10 fF (100 um)       17.6 fF (GWL0)
================================  ===================  =================================

The wire capacitances are the sums of the extracted capacitors on each net, to the
supplies and to other signals. Device capacitance is not in them: the extraction gives the
access drains their drawn junctions (0.071 um2 on the shared bitline contact, against
0.122 um2 in the schematic). LWL is above its estimate because the poly word line runs the
whole row (about 4 fF of it couples to the next row's word line across the shared contact
edge), and GWL because met3 runs over both blocks and the drivers, 108 um, with 5 fF to the
next row's GWL.

The array schematic carries no wire capacitors of its own any more: every bench that
simulates the array through its layout key gets the extracted ones.

Array alone
-----------

``benches/array_march.sp`` (typed out by ``benches/gen_array_march.py``) writes the
checkerboard (even rows 0x55, odd rows 0xAA in each block) to all 256 cells, reads it back,
then does the same with the inverse, at 1.40 V. Both blocks open together, one row per
4 ns period. It drives the array through its ports only: a precharge and a write driver of
the project's own on every bitline pair, and GWL, BSEL, PRE_N, WEN and the data through kit
buf_2 drivers from PWL sources with 100 ps edges. A bit counts when its bitlines have split
by at least 50 mV the expected way 2 ns after the BSEL source edge, so a pair that never
moves counts as a failed read.

The precharge and write drivers are the bench's own fixtures, included from ``cells/`` by
the deck, and are simulated from their schematics. Only the array is listed in the
configuration, so the row judges the extracted array and nothing else.

In ``signoff run signoff/array.toml`` (extracted array, -j 2) the row checkerboard_array
gave 512 of 512 bits at sf and fs, each at -40 and 85 C. At the read instant the bitlines
of row 0 had split by 1.29 V (sf, -40 C) to 1.45 V (sf, 85 C and fs at both temperatures). The whole run took 14 CPU
minutes, about 3.3 a simulation, of which about 2 go to ngspice's subcircuit expansion and
parsing of the 1,900 devices and 8,000 capacitors.

Failures met
------------

**Implant spacing at the tap rows.** Symptom: 156 psdm.1 errors along both tap rows.
Cause: the substrate ties' psdm came within 0.38 um of the row's pull-up psdm at the
corners. Fix: the tap rows' psdm reaches from the column edge to the pull-up's psdm and
joins it, abutting the cell's nsdm.

**Via enclosure at the array's right edge.** Symptom: via.4a and Magic's via1 overlap at
x = 108 um in both tap rows. Cause: the mirrored last column put its edge VSS via on the end
of the met1 strap. Fix: each tap-row piece draws its straps 0.16 um past both ends.

**BSEL open in LVS.** Symptom: BSEL_L and BSEL_R matched no gate, and one layout net held all
of them. Cause: the BSEL labels sat below the end of their met2 lines. Fix: the labels are
placed on the BSEL strap.

**ngspice refused the bench.** Symptom: "More than 99 function calls to par()". Cause: each
bit's measure took par('v(bl)-v(blb)'). Fix: the measures read v(bl,blb).

**The first bench was too slow.** Symptom: over 16 CPU minutes for one run at sf, 85 C,
not finished. Cause: about 60 time points a nanosecond over 258 ns, eight separate edges in
each 4 ns period, and a matrix factor time that the 8,000 extracted capacitors dominate. A
profile of the first 18 ns showed 100 s of subcircuit expansion, then 78 s for 1,070 points
with the default solver and 32 s with KLU. Fix: KLU in the configuration, periods whose
edges share four instants, and no maximum step below 500 ps.

**No reads at fs, -40 C.** Symptom: 0 of 512 bits at fs, -40 C and splits of only 70 mV at
sf, 85 C, with every sign right. Cause: at 1.40 V the buf_2 drivers and the LWL driver bring
LWL up about 1 ns after the BSEL source edge, so a read taken 0.9 ns after that edge found
the bitlines 5 mV apart. A first fix (read at 1.3 ns, 3.5 ns period) met 512 bits at fs,
-40 C and sf, 85 C, and then read nothing at sf, -40 C, where the slow hvt pull-ups of the
buf_2 bring BSEL up over 1.3 ns and LWL rises 1.5 ns after the edge. Fix: the read is
taken 2 ns after the edge, BSEL stays high for 2.1 ns and the period is 4 ns.
