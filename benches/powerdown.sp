powerdown: analog and sleep supply currents with the converter disabled
.include ../spice/logmap.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_source 0 0
Ren en_source en 1k
* clock as in the converter benches, an event-driven node
Vclk_control clk_control 0 0
Aclk clk_control clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[160e3 160e3] duty_cycle=0.5 init_phase=180)

* bench currents stay on, so the power-down clamps carry them
Iin 0 iin 350n
Rin_shunt iin 0 1T
Cin_shunt iin 0 1p
Iref 0 iref 250p
Rref_shunt iref 0 1T
Cref_shunt iref 0 1p
Ibias 0 ibias 10n
Rbias_shunt ibias 0 1T
Cbias_shunt ibias 0 1p

Xdut vdda vddd 0 iin iref ibias clk en code0 code1 code2 code3 code4 code5 code6 code7 valid over logmap

.control
save i(vdda) i(vddd)
tran 1u 400u
meas tran idd avg i(vdda) from=300u to=400u
meas tran iddd avg i(vddd) from=300u to=400u
let idd_na = -idd * 1e9
let sleep_na = -(idd + iddd) * 1e9
print idd_na sleep_na
.endc
.end
