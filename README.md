# Hebel-Logmap

Hebel-Logmap is a micropower logarithmic current-input ADC for the envelope channels of hearing aids and cochlear implants, on SKY130. It converts an input current of 350 pA to 350 nA into an 8-bit code proportional to its logarithm, 312.5 times a second, from a 160 kHz clock and a few microwatts. Each wake cancels its own offsets and delivers a valid first code 5.61 ms after enable.

The converter is dual-slope. The input current and a 250 pA reference each drop a voltage across a diode-connected pnp, and their difference drives a subthreshold wide-linear-range transconductor. The integrator turns G_m V_d into a voltage over 128 clocks, a mirrored current I_os takes it back to its starting level, and the sequencer counts the clocks. Integration and de-integration currents come from one bias, so the bias, the capacitor and the temperature factor of V_d and of the transconductor's linear range cancel. The transconductor and the comparator each null their own offset in a local feedback loop of their own.

```
 iin ──► Q_in (pnp) ──────┐ sel_in
                          ├──(TG)──► vp ──┐
 iref ─► Q_ref (pnp) ─────┘ (TG)          │  transconductor (G_m)
          precharge (TG, power-up)   vm ──┤ ────────────────► vo1 ──┬── C_int 20 pF
                                  C_az ─┘◄───(TG az)────────────────┤
                                                                    ├── I_os steer (ios_out)
 ibias ─► bias (pd_n, boost) ─► tail, I_os, comparator              ├── C_couple 2 pF ──► cin
                                                                    │
      cin ──► 5T OTA ──► ota ──► gain stage ──► cmp_n ──► sky130_fd_sc_hd receiver
        ▲                 │                                    │
        └──(TG az_cmp)────┘                                    ▼
                                     clk, en ──► sequencer ──► az az_cmp sel_in ios_out pd_n boost pre
                                                           ──► code[7:0] valid over
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no layout yet) and from the CI run of `signoff run signoff/logmap.toml` recorded at the end of this file. The real-number model, the extracted core and the sequencer's flow are not built yet, so their rows are on the pending list.

| Figure | Limit | Typical | Slow, 0 C, 1.62 V | Fast, 70 C, 1.98 V | Bench |
|---|---|---|---|---|---|
| codes at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA | rising | 9, 53, 99, 147, 197 | 9, 50, 94, 140, 187 | 8, 52, 102, 154, 207 | convert |
| smallest code step | at least 1 LSB | 44 LSB | 41 LSB | 44 LSB | convert |
| best-fit error | at most 4 LSB, typical | 2.06 LSB | 2.22 LSB | 3.43 LSB | convert |
| enable to first valid code | at most 6.4 ms | 5.61 ms | 5.61 ms | 5.61 ms | convert |
| second code after silence or 1 uA | at most 1 LSB (project row) | 4 LSB | 8 LSB | 1 LSB | convert |
| 350 nA code over five mismatch samples, and over | over never set (project row) | 189 to 204, never set | 179 to 195, never set | 198 to 214, never set | fullscale |
| residual offset after auto-zero, 20 samples | at most 0.35 mV, slow and fast | | 0.39 mV worst, 3 of 20 over | 0.63 mV worst, 8 of 20 over | offset |
| transconductor loop phase margin | at least 60 deg | 90.4 deg | 90.4 deg | 90.1 deg | loops |
| comparator loop phase margin | at least 60 deg | 91.5 deg | 91.6 deg | 91.4 deg | loops |
| transconductor tail V_SD | (headroom, 4 U_T) | 774 mV | 240 mV | 1422 mV | loops |
| input-referred noise at the end of auto-zero (.noise estimate) | at most 100 uVrms | 92.7 uV | 90.0 uV | 95.5 uV | noise |
| supply power, 312.5 S/s | at most 6 uW, typical | 0.44 uW | | | power |
| power-down current | at most 100 nA, fast | | | 9.94 nA | powerdown |
| 11.1 nA code drift, 0 to 70 C | at most 4 LSB | 13 LSB | 12 LSB | 10 LSB | tempco |

The codes rise at every corner and the first code is always valid at 5.61 ms. Three rows are missed and stay open with their reasons in `signoff/pending`: the second code after silence or 1 uA (the boost moves the transconductor's auto-zero point, see `doc/failure_boost_handover.rst`), the residual offset after auto-zero at both corners (the auto-zero switches leak at 70 C and the transconductor keeps a residual, see `doc/failure_switch_leak.rst`), and the mid-scale drift (the transconductor's linear range is not proportional to temperature in the kit's models, see `doc/failure_linear_range_tempco.rst`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | analog and digital supplies, 1.62 to 1.98 V, and ground |
| iin | input | input current, 350 pA to 350 nA, sunk by Q_in |
| iref | input | reference current, 250 pA |
| ibias | input | bias current, 10 nA |
| clk | input | 160 kHz clock |
| en | input | enable; low powers the converter down and resets the sequencer |
| code[7:0] | output | last code, updated at the end of each de-integration |
| valid | output | high once the first code after enable is in code[7:0] |
| over | output | the last input was above range (code 255) |

en is the only reset. It must be held low while vddd ramps up, because the flip-flops of the sequencer start in unknown states and only en low clears them. The bench sources of iin, iref and ibias have 1 TOhm and 1 pF in parallel, and a source with a lower shunt resistance moves the codes with temperature.

## Building and testing

The project needs ngspice, Icarus Verilog, Yosys, OpenSTA and `signoff`, the project's sign-off command, installed on PATH. Two commands do all on a fresh machine:

```
make        # builds the sequencer for d_cosim and converts the five test currents at typical
make test   # unit tests, the sequencer testbench and signoff run signoff/logmap.toml
```

`signoff run signoff/logmap.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints with the reason for every open row.

CI (`.ci/run`) builds everything from source and runs `make test`. Its wall time on 8 cores and the CPU time of the longest ngspice run are recorded below from the last CI run.

| Run | Time |
|---|---|
| CI wall time, 8 cores (`.ci/run` on a clean clone, empty HOME) | 630 s |
| longest ngspice run, CPU time (two-frame converter transient, silence then 350 pA, typical) | 141 s |

## Documents

- `doc/design_review.rst`: findings on the plan, their fixes and the runs that cover them
- `doc/failure_*.rst`: design failures met on the way, with cause and fix
