cmp_shift: delay, levels and static supply current of the vdda to vddd comparator shifter
.include ../spice/cmp_shift.spice

.csparam half_dda={vdd/2} half_ddd={vddd/2}

* supplies, the shifter's own through ammeters
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vshift_dda vdda vdda_shift 0
Vshift_ddd vddd vddd_shift 0

* cmp_n at 160 kHz, high as in power-down and falling at each trip
Vsource source 0 pulse({vdd} 0 1u 5n 5n 3.12u 6.25u)
Rsource source in 1k
Cin in 0 2f

Xshift in vdda_shift vddd_shift 0 out cmp_shift
* sequencer input and its wire
Cload out 0 5f

.control
save v(in) v(out) i(vshift_dda) i(vshift_ddd)
tran 0.5n 13.5u

meas tran delay_rise trig v(in) val=$&half_dda fall=2 targ v(out) val=$&half_ddd rise=2
meas tran delay_fall trig v(in) val=$&half_dda rise=2 targ v(out) val=$&half_ddd fall=2

* levels and static windows, the last microsecond of each state
meas tran out_high avg v(out) from=9.2u to=10.2u
meas tran out_low avg v(out) from=12.3u to=13.3u
meas tran idda_tripped avg i(vshift_dda) from=9.2u to=10.2u
meas tran iddd_tripped avg i(vshift_ddd) from=9.2u to=10.2u
meas tran idda_idle avg i(vshift_dda) from=12.3u to=13.3u
meas tran iddd_idle avg i(vshift_ddd) from=12.3u to=13.3u

let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let idda_tripped_pa = idda_tripped*1e12
let iddd_tripped_pa = iddd_tripped*1e12
let idda_idle_pa = idda_idle*1e12
let iddd_idle_pa = iddd_idle*1e12
print delay_rise_ns delay_fall_ns
print idda_tripped_pa iddd_tripped_pa idda_idle_pa iddd_idle_pa
.endc
.end
