I_os trim with a narrow device
==============================

The first trim of I_os added a W=0.5 um, L=20 um pfet beside the three W=4 um units, meant as an eighth of a unit. In the converter at typical, 350 nA fell from code 237 to 179 and at fast, 70 C from 251 to 191, because a narrow pfet of this kit carries several times its share of the current in subthreshold.

The trim is now a stack of eight W=4 um, L=20 um units in series, built from the same device as the mirror. It carries about 0.19 of a unit, and 350 nA reads 222 at typical and 236 at fast, 70 C.

The codes here come from schematic first-code runs of the whole converter (benches/converter.py) at the typical and fast, 70 C corners, on the netlist of that time.
