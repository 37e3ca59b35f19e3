# Hebel-Logmap datasheet

Hebel-Logmap is a logarithmic current-input analog-to-digital converter on SKY130 for the envelope channels of hearing aids and cochlear implants. It converts an input current of 350 pA to 350 nA into an 8-bit code proportional to ln(I_in / I_ref), 312.5 times a second from a 160 kHz clock. The converter is dual-slope and its code is a ratio of PTAT steps through one subthreshold transconductor, so the tail current, C_int and the transconductor's linear range divide out. The transconductor and the comparator each auto-zero in a loop of their own at every wake, and the first code after enable is valid 5.62 ms later.

The IP contains the analog core (input and reference pnps, the ladder of four pnps, the transconductor, the comparator and the transmission-gate switches), the bias, the integrator's capacitors, eleven level shifters into vdda, and the conversion sequencer in sky130_fd_sc_hd cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog supply |
| vddd | supply | sequencer and level-shifter input supply |
| vss | supply | ground |
| iin | input | input current, sunk by the input pnp |
| iref | input | reference current, sunk by the reference pnp |
| ibias | input | bias current, sunk by the bias master |
| clk | input | conversion clock, vddd levels |
| en | input | enable, vddd levels; low powers the analog blocks down and resets the sequencer |
| code[7:0] | output | last code, vddd levels |
| valid | output | high once the first code after enable is in code[7:0] |
| over | output | set with code 255, when the comparator did not trip within the de-integration window |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 1.62 | 1.8 | 1.98 | V |
| vddd (independent of vdda) | 1.62 | 1.8 | 1.98 | V |
| junction temperature | 0 | 27 | 70 | C |
| input current iin | 350 p | | 350 n | A |
| reference current iref | | 250 p | | A |
| bias current ibias | 7 | 10 | 13 | nA |
| source resistance of iin, iref and ibias | 1 | | | TOhm |
| source capacitance of iin, iref and ibias | | | 1 | pF |
| clock frequency | | 160 | | kHz |
| clock and enable edges | | 5 | | ns |

The three currents are characterised from sources with 1 TOhm and 1 pF in parallel. A source with a lower shunt resistance takes a temperature-dependent part of the 250 pA reference and moves the codes with temperature. The bias range is that of the bias-independence bench (ibias 30% below and above 10 nA moves the 11.1 nA code by at most 1 LSB).

en is the only reset. It must be held low while vddd ramps up, because the sequencer's flip-flops start in unknown states and only en low clears them. vddd and vdda may ramp and settle independently while en is low, because every switch control is shifted into vdda.

## Conversion timing

A conversion frame is 512 clocks (3.2 ms at 160 kHz). The step counter of the sequencer drives the phases:

| Steps of a frame | Phase | Transconductor input |
|---|---|---|
| 0 to 63 | integrate, first half, vp on the reference diode, plate on lad_low | +V_M |
| 64 to 127 | integrate, second half, vp on the input diode, plate on lad_high | V_d - V_M |
| 128 to 383 | de-integrate, plate on lad_ref until the comparator trips, then HOLD on lad_zero | -V_N |
| 384 to 511 | auto-zero of both loops, plate on lad_zero | 0 |

The code is the number of de-integration clocks before the comparator trips, counted through a two-clock synchroniser, and is 64 V_d / V_N to first order, with V_d = n U_T ln(I_in / I_ref), V_M = U_T ln 14 and V_N = U_T ln 7. code[7:0], over and valid change one clock into auto-zero (step 385). A frame that ends without a trip gives code 255 with over set. A trip before the first counted clock gives code 0, and the transconductor's auto-zero then starts early, in HOLD.

After en rises, two clocks synchronise the enable and a power-up of 512 clocks follows: the diode nodes and the ladder are precharged for 64 clocks, the bias is boosted for 128 clocks, and both loops auto-zero until clock 510. The first frame starts after the power-up, so the first code is valid 2 + 512 + 385 = 899 clock edges after en, 5.62 ms at 160 kHz. Every later frame gives a steady code. en low powers the analog blocks down and returns every output to zero at once, whatever the phase.

## Characteristics

Every specification row, with its figure at the three sign-off corners. The typical corner is tt, 1.8 V and 27 C. Slow is ss, 1.62 V and 0 C, and fast is ff, 1.98 V and 70 C, each with the kit's matching resistor and capacitor corners. "Extracted" means the benches simulated Magic's extraction of the drawn analog core, bias, integrator and level shifter (parasitic capacitance, no wire resistance), with the kit's standard cells as SPICE. "Model" means the real-number model, with its parameters taken from block benches on the extracted cells at that corner. An open row is on the pending list of the sign-off, with its reason.

<!-- rows: generated by scripts/datasheet.py -->
<!-- end of rows -->

## Curves

## Layout

![drawn analog core](logmap_core.png)

| Cell | Area |
|---|---|
| analog core (logmap_core) | 5244 um² |
| bias | 9868 um² |
| integrator (C_int, C_az, C_couple, ladder node capacitors) | 24914 um² |
| level shifter, 11 of them | 11 x 308 um² |
| total analog | 43414 um² |
