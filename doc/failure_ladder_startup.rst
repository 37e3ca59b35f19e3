Ladder start-up
===============

The first whole-converter run of the ratio scheme at typical read first codes of 12, 67, 126, 184 and 235, and second codes of 21, 81, 144, 204 and 255 at the same currents. The ladder had not reached its levels by the end of the power-up auto-zero. Its mirror gate (pladder) carried about 33 pF of W=4 to 112 um, L=20 um pfet gates and was pulled down by two 2.5 nA units, and lad_low charged its 4 pF at 0.36 nA. A transient of the bias, the ladder diodes and their capacitors alone (power-up from zero at 27 C, tt) left lad_zero 557 mV and lad_low 267 mV below their final levels 3.2 ms after the wake.

The ladder is now built of W=4 um, L=10 um pfets from a reference of four units (10 nA), eight more units pull the gate while pre is high, and three transmission gates join the four ladder nodes during pre, so that lad_low starts from the charge of the whole ladder. pre lasts 64 clocks of the power-up. In the same transient the four ladder nodes are within 5 uV of their final levels 3.2 ms after the wake at tt 27 C, ss 0 C and ff 70 C.

A first try at L=10 used pfets of W=2 to 56 um for the ratios. The DC check then gave ratios of 5.7 and 9.8 where 8 and 14 were drawn, because the kit's narrow pfets carry more current per width, and the 11.1 nA code moved 14 LSB from 0 to 70 C. Every ratio is now a count of identical W=4 um devices (8.00 and 13.99 at 27 C, tt, with the eight lad_ref units of that netlist; N is now 7).
