# Hebel-Logmap datasheet

Hebel-Logmap is a logarithmic current-input analog-to-digital converter on SKY130 for the envelope channels of hearing aids and cochlear implants. It converts an input current of 350 pA to 350 nA into an 8-bit code proportional to ln(I_in / I_ref), 312.5 times a second from a 160 kHz clock. The converter is dual-slope and its code is a ratio of PTAT steps through one subthreshold transconductor, so the tail current, C_int and the transconductor's linear range divide out. The transconductor and the comparator each auto-zero in a loop of their own at every wake, and the first code after enable is valid 5.62 ms later.

The IP contains the analog core (input and reference pnps, the ladder of four pnps, the transconductor, the comparator and the transmission-gate switches), the bias, the integrator's capacitors, eleven level shifters into vdda and one into vddd for the comparator's output, and the conversion sequencer in sky130_fd_sc_hd cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog supply |
| vddd | supply | sequencer, level-shifter inputs and the comparator's level shifter |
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
Figures of the CI run of commit 79bdb00 (2026-12-24, SIGNOFF PASS for both configurations).

| Row | Limit | Typical | Slow, 0 C, 1.62 V | Fast, 70 C, 1.98 V | From | Status |
|---|---|---|---|---|---|---|
| codes_rise: smallest code step between neighbouring test currents (350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA), first code after enable, transistors | at least 1 LSB | 57 LSB | 55 LSB | 56 LSB | extracted | met |
| codes_fit: largest distance of the five codes from their best-fit line against log current, extracted core | at most 4 LSB | 0.074 LSB | not set | not set | extracted | met |
| first_code_time: enable to the first valid code, auto-zero and input settling included, worst of 350 pA and 350 nA | at most 6.4 ms | 5.6175 ms | 5.6175 ms | 5.6175 ms | extracted | met |
| offset_after_autozero: input-referred offset of transconductor and comparator after start-up auto-zero, no trim, magnitude | at most 0.35 mV | not set | 0.083308 to 0.14194 (20 samples) mV | 0.20208 to 0.27251 (20 samples) mV | extracted | met |
| offset_before_autozero: reported: input-referred transconductor offset with auto-zero disabled | printed (stretch) | not set | 0.59138 to 23.767 (20 samples) mV | 3.9769 to 28.886 (20 samples) mV | extracted | printed |
| diode_pair_mismatch: reported: input minus reference diode voltage at equal currents | printed (stretch) | not set | -2.2179 to 0.59608 (20 samples) mV | -2.6565 to 0.81863 (20 samples) mV | extracted | printed |
| transconductor_loop_margin: phase margin of the transconductor auto-zero loop | at least 60 deg | 91.398 deg | 91.4 deg | 91.331 deg | extracted | met |
| comparator_loop_margin: phase margin of the comparator auto-zero loop | at least 60 deg | 90.274 deg | 90.904 deg | 88.398 deg | extracted | met |
| autozero_noise: input-referred noise sampled at the end of auto-zero; a .noise estimate, since ngspice has no periodic noise analysis | at most 100 uV | 68.594 uV | 64.322 uV | 73.471 uV | extracted | met |
| supply_power: analog transistors plus the sequencer's library power at 312.5 conversions a second | at most 6 uW | 0.9678 uW | not set | not set | extracted | met |
| powerdown_current: analog supply current with the converter disabled, taken from a transient | at most 100 nA | not set | not set | 6.567 nA | extracted | met |
| midscale_drift: change of the 11.1 nA code from 0 C to 70 C, magnitude | at most 4 LSB | 2 LSB | 1 LSB | 1 LSB | extracted | met |
| fullscale_drift: full-scale code drift from 0 C to 70 C | at most 300 ppm/C (stretch) | 59.9 ppm/C | 0 ppm/C | 179.7 ppm/C | extracted | stretch, met |
| model_inl: model INL against the best-fit logarithm, magnitude, with parameters from block benches at this corner | at most 4 LSB | 0.2908 LSB | 1.0785 LSB | 0.5695 LSB | model | met |
| model_inl_stretch: model INL against the best-fit logarithm, magnitude | at most 1.5 LSB (stretch) | 0.2908 LSB | 1.0785 LSB | 0.5695 LSB | model | stretch, met |
| model_dnl: model DNL, magnitude | at most 0.5 LSB | 0.206 LSB | 0.2514 LSB | 0.2041 LSB | model | met |
| model_missing_codes: codes that no input current produces within the 60 dB range | at most 0 codes | 0 codes | 0 codes | 0 codes | model | met |
| model_agreement: largest difference of model and transistor codes at the five test currents | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model | met |
| sequencer_bench: failed checks of the self-checking sequencer bench around the converter model | at most 0 checks | 0 checks | not set | not set | RTL with the model | met |
| sequencer_reset: outputs unknown after reset, Icarus, synthesised netlist | at most 0 outputs | 0 outputs | not set | not set | synthesised netlist | met |
| sequencer_setup_slack: worst setup slack of the routed sequencer at slow and fast corners | at least 0 ns | 58.717 ns | not set | not set | routed layout | met |
| sequencer_hold_slack: worst hold slack of the routed sequencer at slow and fast corners | at least 0 ns | 0.2031 ns | not set | not set | routed layout | met |
| sequencer_route_violations: detailed-route DRC violations of the sequencer | at most 0 violations | 0 violations | not set | not set | routed layout | met |
| powerdown_supply_crossing: analog supply current with the converter disabled, with the digital supply apart from vdda | at most 100 nA | not set | not set | 6.567 to 6.5673 nA | extracted | met |
| sleep_current: current of vdda and vddd together with en held low since power-up, each supply at either end of its range, without the sequencer's own leakage on vddd, which the bench does not model | at most 100 nA | not set | not set | 5.1327 to 7.2593 nA | extracted | met |
| recovery: second code after a frame of silence (350 pA) or of 1 uA (350 nA), against the first code at that current | at most 1 LSB | 1 LSB | 1 LSB | 0 LSB | extracted | met |
| first_code_settled: first code after enable against the steady second code at the same current, worst of the five test currents | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | met |
| bias_independence: change of the 11.1 nA code with the bias current 30% below or above its value | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | extracted | met |
| fullscale_headroom: over flag of the first code at 350 nA over mismatch, so that mismatch of the ladder units and the diodes cannot clip the top code | at most 0 flag | 0 (5 samples) flag | 0 (5 samples) flag | 0 (5 samples) flag | extracted | met |
| hold_clamp: cmp_n below vdda 1 us after clamp rises in HOLD, so the receiving cell never sits at mid-rail | at most 10 mV | 0.009 mV | 0.004 mV | 0 mV | schematic | met |
| tail_headroom: least V_SD of the transconductor's tail over the second half of the first integration at 350 nA, in U_T at the run's temperature | at least 5 U_T | 25.263 U_T | 5.534 U_T | 43.195 U_T | extracted | met |
| core_autozero_noise: input-referred noise sampled at the end of auto-zero, with the drawn core extracted; a .noise estimate, since ngspice has no periodic noise analysis | at most 100 uV | 68.594 uV | 64.322 uV | 73.471 uV | extracted | met |

The pending list of the sign-off is empty.
<!-- end of rows -->

With en held low since power-up, at fast, 70 C and vdda at 1.98 V, the converter draws 6.57 nA from vdda alone and 6.95 nA (vddd at 1.62 V) or 7.26 nA (vddd at 1.98 V) from vdda and vddd together. With vdda at 1.62 V the two figures are 4.75 nA and 5.13 nA (vddd at 1.62 V) or 5.44 nA (vddd at 1.98 V). They come from the powerdown bench on the extracted cells in the CI run of commit 79bdb00 (rows powerdown_current and sleep_current, see Sleep current through the comparator receiver). That bench simulates the sequencer as an event-driven model that draws no supply current, so the sums of vdda and vddd leave out the sequencer's own leakage on vddd.

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the same sign-off run as the table.

![transfer curve](transfer.png)

The transfer curve: the real-number model's codes over the up-going ramp of its bench at each corner, with the transistor converter's first codes at the five test currents from the same bench.

![INL and DNL](inl_dnl.png)

INL against the best-fit logarithm and DNL of the model at each corner, from the code density of the up and down ramps (`model/linearity.py`).

![codes against temperature](temperature.png)

Codes at 11.1 nA (the first code after enable) and at 350 nA (the frame after a step to it) with the die at 0 C and 70 C, at each corner's process and supply, from the tempco bench on the transistors.

## Layout

![drawn analog core](logmap_core.png)

| Cell | Area |
|---|---|
| analog core (logmap_core) | 5932 um² |
| bias | 9915 um² |
| integrator (C_int, C_az, C_couple, ladder node capacitors) | 24914 um² |
| level shifter, 11 of them | 11 x 308 um² |
| total analog | 44150 um² |
