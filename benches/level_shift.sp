level_shift: delay and static supply current of the vddd to vdda level shifter
.include ../build/kit_cells.spice
.include ../spice/level_shift.spice

.csparam half_dda={vdd/2} half_ddd={vddd/2}

* supplies, the shifter's own through ammeters
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vshift_dda vdda vdda_shift 0
Vshift_ddd vddd vddd_shift 0

* 160 kHz control from a kit buffer on vddd
Vsource source 0 pulse(0 {vddd} 1u 5n 5n 3.12u 6.25u)
Rsource source drive 1k
Xdriver drive 0 0 vddd vddd in sky130_fd_sc_hd__buf_1

Xshift in vddd_shift vdda_shift 0 out level_shift
Cload out 0 20f

.control
save v(in) v(out) i(vshift_dda) i(vshift_ddd)
tran 0.5n 13.5u

meas tran delay_rise trig v(in) val=$&half_ddd rise=2 targ v(out) val=$&half_dda rise=2
meas tran delay_fall trig v(in) val=$&half_ddd fall=2 targ v(out) val=$&half_dda fall=2

* static windows, the last microsecond of each state
meas tran idda_high avg i(vshift_dda) from=9.2u to=10.2u
meas tran iddd_high avg i(vshift_ddd) from=9.2u to=10.2u
meas tran idda_low avg i(vshift_dda) from=12.3u to=13.3u
meas tran iddd_low avg i(vshift_ddd) from=12.3u to=13.3u

let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let idda_high_pa = idda_high*1e12
let idda_low_pa = idda_low*1e12
let iddd_high_pa = iddd_high*1e12
let iddd_low_pa = iddd_low*1e12
print delay_rise_ns delay_fall_ns
print idda_high_pa idda_low_pa iddd_high_pa iddd_low_pa
.endc
.end
