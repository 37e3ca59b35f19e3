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

Figures are from the schematic with junction areas and estimated wire loads (no layout exists yet), from `signoff run signoff/logmap.toml` as run by CI unless another run is named. The real-number model, the extracted core and the sequencer's flow are not built yet, so their rows stand on the pending list.

| Figure | Limit | Typical | Slow, 0 C, 1.62 V | Fast, 70 C, 1.98 V | Source |
|---|---|---|---|---|---|
| codes at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA | rising | RESULT | RESULT | RESULT | convert, schematic |
| best-fit error | ±4 LSB at typical | RESULT | | | convert, schematic |
| enable to first valid code | ≤ 6.4 ms | RESULT | RESULT | RESULT | convert, schematic |
| second code after silence or 1 uA | ≤ 1 LSB (own row) | RESULT | RESULT | RESULT | convert, schematic |
| power-down current | ≤ 100 nA at fast | RESULT | RESULT | RESULT | powerdown, schematic |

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
| CI wall time, 8 cores | RESULT |
| longest ngspice run (one whole-converter transient) | RESULT |

## Documents

- `doc/design_review.rst`: findings on the plan, their fixes and the runs that cover them
- `doc/failure_*.rst`: design failures met on the way, with cause and fix
