Bias master left floating
=========================

The first netlist of ``logmap_core`` passed the ``ibias`` pin to the transconductor and comparator but not to the master of the bias block. The mirrors therefore had no reference, and every bench current other than the diode currents was zero.

The cause was a port list written in two places with different names for the same net (``ibias`` at the core, ``nbias`` inside the bias block). The core now ties ``ibias`` to the master's diode node, and every block takes its nfet gate voltage from that node.

No figure was recorded for this failure; it showed as zero mirror currents in the first schematic simulation of the core.
