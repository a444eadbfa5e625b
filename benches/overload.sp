ruftia recovery from an input ten times full scale
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

* three periods at 3 MHz of 50 uA peak, ten times the 5 uA that gives 1 Vpp, from 2 us to 3 us
iin 0 in dc 0 sin(0 50u 3meg 2u 0 0)
iend in 0 dc 0 sin(0 50u 3meg 3u 0 0)
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save v(out) v(in)
tran 0.5n 6u 0 2n
meas tran rest avg v(out) from=1.5u to=2u
meas tran out_low min v(out) from=2u to=3.5u
meas tran out_high max v(out) from=2u to=3.5u
meas tran in_low min v(in) from=2u to=3.5u
meas tran in_high max v(in) from=2u to=3.5u
let deviation = abs(v(out) - rest)
meas tran settled when deviation=0.01 fall=last from=3u
let recovery_ns = (settled - 3u)*1e9
let out_rest_v = rest
set wr_singlescale
wrdata overload.data v(out) v(in)
echo "out_rest_v = $&out_rest_v"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "in_low_v = $&in_low"
echo "in_high_v = $&in_high"
echo "recovery_ns = $&recovery_ns"
.endc
.end
