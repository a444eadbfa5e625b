ruftia_level bench: edges into 50 fF, static current, power-up with vddd absent

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* switching
va drive 0 pwl(0 0 20n 0 21n {vddd} 220n {vddd} 221n 0)
ra drive a 1k
xdut a y y_b vddd vdda 0 ruftia_level
cy y 0 50f
cyb y_b 0 50f

* power-up with vddd absent and a low
vramp vdda_ramp 0 pwl(0 0 100n 0 1.1u {vdd})
xsafe 0 y_safe y_b_safe 0 vdda_ramp 0 ruftia_level
cys y_safe 0 50f
cybs y_b_safe 0 50f

.control
set num_threads=1
save a y y_b vdda vddd y_safe y_b_safe vdda#branch
tran 20p 1.5u

let a_half = v(vddd)[0] / 2
let y_half = v(vdda)[0] / 2
meas tran t_a_rise when v(a)=$&a_half rise=1
meas tran t_a_fall when v(a)=$&a_half fall=1
meas tran t_y_rise when v(y)=$&y_half rise=1
meas tran t_y_fall when v(y)=$&y_half fall=1
meas tran t_yb_fall when v(y_b)=$&y_half fall=1
meas tran t_yb_rise when v(y_b)=$&y_half rise=1

* leakage with a high, then with a low
meas tran i_high avg vdda#branch from=170n to=215n
meas tran i_low avg vdda#branch from=370n to=415n

meas tran y_safe_end find v(y_safe) at=1.5u
meas tran y_b_safe_end find v(y_b_safe) at=1.5u
meas tran y_safe_peak max v(y_safe) from=0 to=1.5u

let ly_rise_ns = (t_y_rise - t_a_rise) * 1e9
let ly_fall_ns = (t_y_fall - t_a_fall) * 1e9
let ly_b_fall_ns = (t_yb_fall - t_a_rise) * 1e9
let ly_b_rise_ns = (t_yb_rise - t_a_fall) * 1e9
let ly_static_ua = max(abs(i_high), abs(i_low)) * 1e6
let ly_safe_v = y_safe_end
let ly_safe_peak_v = y_safe_peak
let ly_safe_b_v = y_b_safe_end
print ly_rise_ns ly_fall_ns ly_b_fall_ns ly_b_rise_ns ly_static_ua
print ly_safe_v ly_safe_peak_v ly_safe_b_v
.endc

.end
