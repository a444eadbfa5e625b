ruftia_inject block bench: charge into a held input, plate swing, added capacitance, tie on reset

.option method=gear reltol=1e-4

.include $ROOT/build/spice/ruftia_level.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* control lines through their own level shifters
vconnect connect_in 0 pwl(0 {vddd} 400n {vddd} 401n 0)
vstep step_in 0 pwl(0 0 100n 0 101n {vddd})
rconnect connect_in connect_a 1k
rstep step_in step_a 1k
xconnect connect_a connect connect_b vddd vdda 0 ruftia_level
xstep step_a step step_b vddd vdda 0 ruftia_level

* stand-in for the virtual ground of the amplifier
vin hold 0 dc 0.85 ac 1
rin hold in 100
xdut in connect connect_b step vdda 0 ruftia_inject

.control
set num_threads=1
save in connect step xdut.top xdut.bot vin#branch

ac lin 1 1meg 1meg
let c_in_ff = -imag(i(vin)) / (2 * pi * 1e6) * 1e15
print c_in_ff

tran 20p 700n
meas tran q_window integ vin#branch from=100n to=300n
meas tran bot_low find v(xdut.bot) at=95n
meas tran bot_high find v(xdut.bot) at=300n
let bot_10 = bot_low + 0.1 * (bot_high - bot_low)
let bot_90 = bot_low + 0.9 * (bot_high - bot_low)
meas tran t_bot_10 when v(xdut.bot)=$&bot_10 rise=1
meas tran t_bot_90 when v(xdut.bot)=$&bot_90 rise=1

* connect falls at 400 ns while step is still high
meas tran top_min min v(xdut.top) from=400n to=700n

let q_fc = q_window * 1e15
let vstep_v = bot_high - bot_low
let vstep_rise_ns = (t_bot_90 - t_bot_10) * 1e9
let vtop_min_v = top_min
print q_fc vstep_v vstep_rise_ns vtop_min_v
.endc

.end
