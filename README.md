# Hebel-Logmap

Hebel-Logmap is a micropower logarithmic current-input ADC for the envelope channels of hearing aids and cochlear implants, on SKY130. It converts an input current of 350 pA to 350 nA into an 8-bit code proportional to its logarithm, 312.5 times a second, from a 160 kHz clock and under a microwatt. Each wake cancels its own offsets and delivers a first code 5.62 ms after enable.

## How it converts

The converter is dual-slope, and its code is a ratio of PTAT voltages through one transconductor. The input current and a 250 pA reference each flow into a diode-connected pnp, so that their difference V_d = n U_T ln(I_in / I_ref) is the signal. A ladder of four more pnps of the same size, fed from one current source at ratios set by counts of identical pfets, gives the steps that drive the bottom plate of the auto-zero capacitor C_az. In every phase the same subthreshold wide-linear-range transconductor sees the difference between vp (one of the two diodes) and vm (C_az's top plate, stepped with the plate):

| Phase | Clocks | vp | C_az plate | Transconductor input |
|---|---|---|---|---|
| Auto-zero | 128 (and from about clock 132 of a frame whose code is 0) | reference diode | lad_zero | 0 |
| Integrate, first half | 64 | reference diode | lad_low | +V_M, V_M = U_T ln 14 |
| Integrate, second half | 64 | input diode | lad_high | V_d - V_M |
| De-integrate | up to 255, until the comparator trips | reference diode | lad_ref | -V_N, V_N = U_T ln 7 |

The code is the number of de-integration clocks, 64 V_d / V_N to first order. The transconductor's tail, C_int and its linear range divide out, and auto-zero nulls the transconductor at zero input, so the code depends on the ratios of the ladder and on the pnps' ideality, and not on the bias or on the temperature of the transconductor. Splitting integration into +V_M and V_d - V_M keeps the transconductor near the centre of its curve. The comparator is a 5-transistor OTA and a gain stage, AC-coupled to the integrator and auto-zeroed in its own loop; a latched trip takes the plate back to lad_zero at once and clamps the gain stage until auto-zero.

```
 iin ──► Q_in ──┐  sel_in                          ┌── C_int 20 pF
 iref ─► Q_ref ─┴──(mux)──► vp ─┐                  │
                                 ├─ G_m ─────────► vo1 ── C_couple 2 pF ──► cin ──► OTA ──► gain stage ──► cmp_n
 ladder: Q_low Q_zero Q_ref Q_high   vm ◄─(az)─────┘                          ▲             │ clamp
   │  (pfet units 1/14 : 1 : 7 : 14)  │                                       └──(az_cmp)───┘
   └──► plate driver ──► plate ── C_az ── vm

 ibias 10 nA ─► bias: master, pbias (boosted at wake), ladder reference, power-down
 clk, en, cmp ─► sequencer (SystemVerilog) ─► level shifters into vdda ─► az az_cmp sel_in pre
                                               plate_zero plate_low plate_high plate_ref clamp pd_n boost
                                           ─► code[7:0] valid over
```

The sequencer runs a power-up of 512 clocks (precharge of the diode nodes and the ladder for 64 clocks, the boosted bias for 128, auto-zero to clock 510) and then frames of 512 clocks. The code loads one clock into auto-zero, so the first code after enable is in code[7:0] at 5.62 ms, within the specification's 6.4 ms, and every frame after it is a steady code.

## Results

The converter is simulated as schematic and as extraction: the converter netlist holds four blocks, the analog core (diodes, ladder diodes, transconductor, comparator and switches), the bias, the integrator's capacitors and the level shifter, and each is drawn. With `layout` keys in `signoff/logmap.toml`, every bench of the sign-off simulates the extracted blocks (parasitic capacitance; wire resistance is not extracted). The schematic column comes from `signoff sim --schematic`.

Runs:

- **CI**: `.ci/run` on a clean clone of commit 8e31a72 with an empty HOME, 2026-12-23; the drawn columns are from its `signoff run signoff/logmap.toml` and `signoff run signoff/logmap_core.toml`.
- **Schematic**: `signoff sim --schematic signoff/logmap.toml convert --corner typical` and the same with `noise`, on commit 4f55d11, 2026-12-23; the netlists, the sequencer and these two benches are the same in 8e31a72.

| Figure | Limit | Schematic, typical | Drawn, typical | Drawn, slow, 0 C, 1.62 V | Drawn, fast, 70 C, 1.98 V | Bench |
|---|---|---|---|---|---|---|
| codes at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA, first code after enable | rising | 13, 69, 127, 184, 235 | 12, 68, 127, 183, 234 | 12, 69, 127, 181, 229 | 11, 66, 124, 181, 231 | convert |
| smallest code step | at least 1 LSB | 51 LSB | 51 LSB | 48 LSB | 50 LSB | convert |
| largest distance from the best-fit logarithm | at most 4 LSB, typical | 2.54 LSB | 2.59 LSB | 3.79 LSB | 2.94 LSB | convert |
| enable to first valid code | at most 6.4 ms | 5.62 ms | 5.62 ms | 5.62 ms | 5.62 ms | convert |
| first code against the steady second code, worst of five currents | at most 1 LSB (project row) | 1 LSB | 0 LSB | 0 LSB | 0 LSB | convert |
| second code after a frame of silence or of 1 uA | at most 1 LSB (project row) | 0 LSB | 1 LSB | 0 LSB | 0 LSB | convert |
| 11.1 nA code with ibias 30% low or high | at most 1 LSB (project row) |  | 1 LSB | 1 LSB | 1 LSB | biasing |
| 350 nA code over five mismatch samples, and over | over never set (project row) |  | 223 to 249, never set | 218 to 243, never set | 217 to 246, never set | fullscale |
| residual offset after auto-zero, 20 mismatch samples | at most 0.35 mV, slow and fast |  |  | 0.084 to 0.172 mV | 0.218 to 0.320 mV | offset |
| transconductor loop phase margin, normal and boosted bias | at least 60 deg |  | 91.6, 92.0 deg | 91.6, 91.9 deg | 91.6, 92.0 deg | loops |
| comparator loop phase margin, normal and boosted bias | at least 60 deg |  | 90.7, 90.4 deg | 91.3, 91.0 deg | 89.0, 88.5 deg | loops |
| transconductor tail V_SD, least over a full-scale frame | (headroom, 4 U_T) | 742.7 mV | 770.8 mV | 234.8 mV | 1408.5 mV | convert |
| input-referred noise at the end of auto-zero (.noise estimate) | at most 100 uVrms | 70.9 uV | 69.9 uV | 65.4 uV | 74.9 uV | noise |
| the same on the drawn core alone (core_autozero_noise) | at most 100 uVrms |  | 69.9 uV | 65.4 uV | 74.9 uV | noise, drawn core |
| supply power, 312.5 S/s (analog, logic, kit cells) | at most 6 uW, typical |  | 0.77 uW (0.46, 0.31, 0.007) |  |  | power |
| power-down current | at most 100 nA, fast |  |  |  | 6.81 nA | powerdown |
| power-down current, vddd at 1.62 V and 1.98 V with vdda at 1.98 V | at most 100 nA (project row) |  |  |  | 6.81 nA, 6.81 nA | powerdown |
| cmp_n below vdda 1 us after the clamp in HOLD | at most 10 mV (project row) |  | 0.002 mV | 0.001 mV | 0.001 mV | comparator |
| 11.1 nA code from 0 C to 70 C | at most 4 LSB |  | 2 LSB | 1 LSB | 3 LSB | tempco |
| 350 nA code from 0 C to 70 C (stretch row) | at most 300 ppm/C |  | 122.6 ppm/C | 124.2 ppm/C | 366.3 ppm/C, missed | tempco |

In that CI run `signoff run signoff/logmap_core.toml` ends SIGNOFF PASS: zero Magic DRC errors and a netgen LVS match for the core, the bias and the integrator, core_autozero_noise met at every corner, and the planted layout fault (pd_n moved onto vp) caught by LVS. `signoff run signoff/logmap.toml` ends SIGNOFF OPEN: every row that has a bench is met at every corner it is set for, the planted comparator fault is caught (comparator margin -87.5 to -85.6 deg), and the stretch row fullscale_drift is missed at fast_hot (366.3 ppm/C against 300, see `doc/ratio_dc.rst`); it gates nothing and stands in `signoff/pending`. The rows of the real-number model and of the sequencer's own sign-off are not built yet and stand there too.

Two runs outside CI, on clean clones of 8e31a72 (2026-12-23): the offset bench over 200 mismatch samples a corner (`make offset-200`) holds every sample at slow_cold but misses at fast_hot in 9 of 200, worst 0.712 mV, all from the comparator's trip level; it stands in `signoff/pending` as offset_200_seeds (`doc/offset_200.rst`). Each block's shortest bench at eight crossings of supply, temperature and passives (`make crossings`) met every row that signoff judged there (`doc/crossings.rst`).

signoff's table in the converter's configuration marks the rows of the plain decks (offset, loops, noise, powerdown, comparator) "on the schematic" and notes that the kit's standard cells in those decks are simulated from their SPICE netlists. The `cells.spice` of each of those runs holds Magic's extraction of the drawn blocks, so their drawn columns are figures of the extraction with the kit's cells as SPICE. The same noise deck on the core's own configuration is marked as layout.

The transconductor's tail V_SD is the least over a full-scale frame at 350 nA; 235 mV at slow, 0 C is about 10 U_T. The comparator's trip delay on its bench is 9.3, 9.8 and 8.5 us at the three corners (no row holds it). Power splits into the analog supply, the sequencer's library power and the kit's cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | analog and digital supplies, 1.62 to 1.98 V each, and ground |
| iin | input | input current, 350 pA to 350 nA, sunk by Q_in |
| iref | input | reference current, 250 pA |
| ibias | input | bias current, 10 nA |
| clk | input | 160 kHz clock |
| en | input | enable; low powers the converter down and resets the sequencer |
| code[7:0] | output | last code, updated one clock into each auto-zero |
| valid | output | high once the first code after enable is in code[7:0] |
| over | output | the last input was above range (code 255) |

en is the only reset. It must be held low while vddd ramps up, because the flip-flops of the sequencer start in unknown states and only en low clears them. The bench sources of iin, iref and ibias have 1 TOhm and 1 pF in parallel; a source with a lower shunt resistance moves the codes with temperature. vddd and vdda may differ within their ranges: every switch control is shifted into vdda.

## Layout

`make layout` draws the four blocks with klayout.db scripts in `layout/` (run with `$PYTHON_EXE`) into `build/layout/`. The drawing, the DRC and LVS commands and the cell sizes are in `doc/layout.rst`. Areas of the drawn cells, from the CI run's `signoff run signoff/logmap_core.toml` and the level shifter's bounding box:

| Cell | Area |
|---|---|
| analog core (logmap_core) | 5244 um² |
| bias | 9868 um² |
| integrator (C_int, C_az, C_couple, ladder node capacitors) | 24914 um² |
| level shifter, 11 of them | 11 x 308 um² |
| total | 43414 um² |

![drawn analog core](doc/logmap_core.png)

`doc/logmap_core.png` is made by `scripts/layout_png.py`.

## Building and testing

The project needs ngspice, Icarus Verilog, Yosys, OpenSTA, Magic, netgen, the kit's Python with klayout (`$PYTHON_EXE`), numpy, and `signoff`, the project's sign-off command, on PATH. Two commands do all on a fresh machine:

```
make        # builds the sequencer for d_cosim, draws the layout and converts the five test currents at typical
make test   # unit tests, the sequencer testbench, and signoff run on signoff/logmap_core.toml and signoff/logmap.toml
```

`signoff run` judges each figure against the specification's limits at every corner it lists. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which `make test` prints with the reason for every open row. The rows of the real-number model and of the sequencer's flow are there because they are not built yet.

CI (`.ci/run`) installs what is missing, builds everything from source and runs `make test`. It aims at 30 minutes on 8 cores.

| Run | Time |
|---|---|
| CI wall time, 8 cores (`.ci/run` on a clean clone of 8e31a72, empty HOME, 2026-12-23; a `nice -n 19` offset run shared the machine) | 3358 s |
| CI wall time, 8 cores (`.ci/run` on a clean clone of d9b9914, empty HOME, 2026-12-23, nothing beside it; the same figures to the last digit) | 3586 s |
| longest ngspice run, CPU time (two-frame converter transient, 350 pA, fast, 70 C, CI run of 8e31a72) | 553 s |
| longest ngspice run, CPU time (CI run of d9b9914) | 630 s |

CI misses its 30-minute aim by 26 to 30 minutes. Of the 3358 s of the run of 8e31a72, the spec check of `signoff run signoff/logmap.toml` took 3257 s (3482 s of 3586 in the run of d9b9914): 58 converter transients of 4.8 to 9.2 CPU-minutes each (convert, tempco, biasing and power, and 15 one-frame mismatch samples of fullscale) and 40 mismatch samples of the offset bench, on 8 cores.

Other targets, run once outside CI: `make dc-check` (the DC estimate of the codes, `doc/ratio_dc.rst`), `make crossings` (each block's shortest bench at the crossings of supply, temperature and passives, `doc/crossings.rst`) and `make offset-200` (200 mismatch samples of the offset bench at slow_cold and fast_hot, `doc/offset_200.rst`).

## Documents

- `doc/ratio_dc.rst`: the DC check of the ratio scheme and the recorded attempts on the drift
- `doc/design_review.rst`: findings on the plan, their fixes and the runs that hold them
- `doc/layout.rst`: how the blocks are drawn and checked
- `doc/crossings.rst`: the blocks at the crossings of the specification's ranges
- `doc/offset_200.rst`: the 200-sample offset run
- `doc/time_reversal.rst`: codes with and without Icarus's time-reversal message
- `doc/failure_*.rst`: design failures met on the way, with cause and fix
