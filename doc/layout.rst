Drawn analog core
=================

The analog core is drawn by ``layout/logmap_core.py``, a klayout.db script that places every device and wire by hand. MOSFETs are drawn from layers (diff, poly, licon, li, mcon, met1, nwell, nsdm, psdm, npc and lvtn for the lvt pfet), and the pnp is the kit's fixed cell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68, read from the kit's GDS. ``layout/draw.py`` holds the drawing helpers. Each sub-cell is a cell of its own in the GDS, with its ports as text on the met1 pin layer (68/16) over met1. The script writes ``build/layout/logmap_core.gds``, whose top cell is ``logmap_core``.

::

    $PYTHON_EXE layout/logmap_core.py                  # prints the size of every cell
    scripts/layout_check.sh tgate spice/switches.spice
    scripts/layout_check.sh vp_mux spice/switches.spice
    scripts/layout_check.sh comparator spice/comparator.spice
    scripts/layout_check.sh diode_array spice/diode_pair.spice build/layout/diode_array_lvs.spice
    scripts/layout_check.sh logmap_core                 # DRC only
    $PYTHON_EXE scripts/layout_png.py build/layout/logmap_core.png

``scripts/layout_check.sh CELL [NETLIST...]`` runs Magic's full DRC (``drc(full)`` of the kit's sky130A.tech), the kit's KLayout deck sky130A_mr.drc on one thread with the front end, back end and grid checks, and then netgen LVS of Magic's flattened extraction against the subcircuit named CELL. The netlists given are joined in order, and with none the LVS step is left out. Logs and reports go to ``build/layout/check/CELL/``. The diode array has no subcircuit in spice/ yet, so its LVS reads a wrapper written to ``build/layout/diode_array_lvs.spice``::

    .subckt diode_array in ref pre lad_low lad_zero lad_ref lad_high vss
    Xpair in ref pre vss diode_pair
    Xladder lad_low lad_zero lad_ref lad_high vss ladder_diodes
    .ends diode_array

``scripts/layout_png.py OUT.png [GDS]`` renders the top cell with diff, tap, poly, li, met1, met2 and nwell shown, at 900 by 900 pixels (about 20 KB).

Cells
-----

Sizes are of the bounding box, implants and wells included.

============== ========================== ================ =================================================
Cell           Schematic                  Size (um)        Ports
============== ========================== ================ =================================================
tgate          switches.spice             2.69 x 3.60      a b ctl vdda vss
vp_mux         switches.spice             3.69 x 3.85      in ref vp sel vdda vss
diode_array    diode_pair, ladder_diodes  26.30 x 4.58     in ref pre lad_low lad_zero lad_ref lad_high vss
comparator     comparator.spice           41.75 x 20.29    cin ota cmp_n vdda vss nbias pbias pd_n az_cmp clamp
logmap_core    placement only             50.06 x 56.87
============== ========================== ================ =================================================

Every sub-cell has zero Magic DRC errors, zero KLayout markers and an LVS match. The top cell has zero errors in both decks, and its LVS waits for the wiring.

MOSFETs
-------

``Row`` draws MOSFETs of one W and L on one diffusion, with the gates between the source and drain columns named from left to right. A column named None is a node between two gates with no contact, kept at the contacted gate pitch so that the gates line up with those of the row above. Contacts fill each column at a 0.34 um pitch and are covered by a li strip.

==================================== ========
Dimension                            um
==================================== ========
gate extension past the diffusion    0.13
diffusion past the gate              0.29
licon to gate                        0.055
nsdm or psdm around the diffusion    0.125
nwell around the pdiff               0.18
lvtn around the gate                 0.18
poly licon to psdm (licon.9)         0.11
==================================== ========

The diffusion extends 0.29 um past the gate, so the extracted ad and as equal those of the schematics (0.29 W). A poly contact is a 0.17 um licon in npc, with poly and li enclosing it by 0.08 um along one axis. ``pfet_in_well`` draws a pfet row in its own nwell with an ntap at its left, and ties the tap to the leftmost column in li, for the source-tied wells of the transconductor and the plate follower. A test cell of the follower (pfet_01v8_lvt, W=8 L=2, well on its source) drawn with it passes both decks and LVS.

Switches
--------

The switch cells use ``Strip``, a row of nfets over the vss rail and a row of pfets under the vdda rail. Both rails are met1 over li over a tap strip. Gates that two devices share cross the middle of the strip, a poly bar under the nfets or over the pfets joins gates of the same net, and a gate fed from a drain gets its contact over the pfets. Inputs are contacted in the middle on a short poly stub to a free column. In vp_mux the straps of the reference switch run on met1, so the sel_n wire can pass under them in li.

Diode array
-----------

The seven pnps are placed in one row at a 3.72 um pitch, so neighbours share their collector ring. A li bridge at the bottom of each diode joins its base ring to the collector ring, and a met1 rail over the collector rings carries vss. Each emitter leaves its cell on met1 upwards and is labelled at the top. The order from the left is set by ``DIODES``.

======== ======= ========= ==== ==== ==== ========= =========
Position 1       2         3    4    5    6         7
======== ======= ========= ==== ==== ==== ========= =========
Diode    lad_low lad_zero  in   pre  ref  lad_ref   lad_high
======== ======= ========= ==== ==== ==== ========= =========

Each pair (in and ref, lad_zero and lad_ref, lad_low and lad_high) sits mirrored about the precharge replica in the middle, so every pair has its centroid at the middle of the row. The matched ladder pair is inside, away from the ends of the row. The kit's cell is copied without its texts, because its Base, Collector and Emitter labels would repeat in every copy of the flattened extraction.

Comparator
----------

The enable logic is a ``Strip`` at the lower left: the pd_n inverter, the three-input NOR (parallel nfets, pfet stack from vdda in the schematic's order pd, az_cmp, clamp), and the gain switch with the clamp pfet on one gate (en). Its middle is 1.6 um high, with three pad tracks 0.49 um apart, so pads on neighbouring gates stay 0.21 um apart in poly. ``nor()`` draws the NOR for any number of inputs, and the pads of its gates are placed by the cell.

The input pair (W=2 L=1) sits over the mirror load with the same columns (ota, tail, mirror), so the drains of each pair device and its load are joined by a straight li strap. The gain stage nfet is on the ota side and the replica nfet on the rep side. The six 4/20 pfet units are in three rows of two gates under one vdda rail. The bottom row holds the gain-stage and replica units (cmp_n, vdda, rep), and the two rows above hold the tail units (vdda, tail, vdda). The poly of each gate column runs through all three rows as one shape. tail comes down to the pair on met2, and cmp_n and rep run on met2 from the bottom row's outer columns to the lower part of the cell. The nbias port is a labelled met1 pad with no connection, as in the schematic.

Top cell
--------

``logmap_core`` places the sub-cells for now, with 3 um between them. The diode array, the two precharge switches and vp_mux are along the bottom, the comparator is at the top with the az_cmp switch to its right, and the az switch is at the lower right. A band 26 um high between the diodes and the comparator is kept for the transconductor, next to vp_mux and the az switch. The plate driver and the vo1 power-down clamp will go to its right.

Problems met
------------

Poly spacing at the tgate input
    Each row drew its own gate, so the inverter's gate stopped at both rows and the input stub ended 0.155 um from the two endcaps (poly.2). ``Strip.common_gate`` now joins the gates of a shared input across the middle.

nwell width at the rail ends
    The ntap under a vdda rail has its own nwell, 0.18 um around the tap, which stood 0.145 um out of the strip's nwell at both ends. The KLayout deck flagged the sliver (nwell.1) and Magic did not. The strip's nwell, and the comparator's, are drawn 0.145 um wider.

li corner in the NOR
    A pad on the first track was 0.16 um diagonally from the source strip of the next column (li.3). The first track is now 0.30 um over the nfet diffusion, and the tracks are 0.49 um apart, so the top one still keeps 0.11 um from the psdm (licon.9).

pbias label
    The met1 pad of the label over the top gate contacts came 0.11 um from the vdda rail (met1.2). The label is on a second contact under the bottom row of pfets.

nsdm gap
    The implant of the gain switch (W=1) and the band over the analog nfets left a 0.02 um gap (nsdm.1). The band now reaches under the switch.

Comparator schematic changed
    While the comparator was drawn, its enable logic went from a NAND and two inverters to an inverter and a three-input NOR with the new clamp input. The NOR is drawn by ``nor()``. Its last gate (clamp) is next to the en strap on met1, which leaves no room for a pad in the middle, so that pad is over the pfets and the vdda rail of the strip is 0.175 um higher.

Check script
    ext2spice wrote no netlist when ``extract path`` had put the .ext files in another folder, and the KLayout deck did not write its report where a relative path pointed. The script changes to the check folder before extraction and gives the deck an absolute report path.

Diode order and LVS
    The seven diodes are alike and each has its own port, so LVS matches under any order of the labels. The order is set only by ``DIODES`` and must be checked on the drawing.
