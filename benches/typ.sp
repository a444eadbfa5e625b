ruftia whole channel with its controller, echo burst at typical
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $ROOT/benches/ctrl_io.sp
.option method=gear reltol=1e-4

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref 10u
rref vdda iref 10meg

* reset, then a word for normal mode at 1.5 us
xctrl pd oe te inj step vddd 0 ctrl_io_typ

* echo: four cycles at 5 MHz under a Hann window, 5 uA peak, from 8 us
.param fecho=5meg techo=8u necho=4
becho 0 echo i = (time > techo && time < techo + necho/fecho) ?
+ 5u*sin(2*pi*fecho*(time - techo))*0.5*(1 - cos(2*pi*fecho*(time - techo)/necho)) : 0
vsense echo in 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

* the cmut carries no dc, so its dc block is charged to the operating point of in by a
* buffered copy of in until 6 us, which keeps any dc out of rf
eprecharge precharge 0 in 0 1
sprecharge precharge cmut_dc hold 0 precharge_switch
vhold hold 0 pwl(0 1 6u 1 6.01u 0)
.model precharge_switch sw vt=0.5 ron=10 roff=1e12

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save v(out) i(vsense)
tran 1n 12u 0 1n

* component at 5 MHz of the output and of the source current over the burst and its tail
meas tran baseline avg v(out) from=7u to=8u
let omega = 2*pi*5e6
let vac = v(out) - baseline
let out_cos = vac*cos(omega*time)
let out_sin = vac*sin(omega*time)
let src_cos = i(vsense)*cos(omega*time)
let src_sin = i(vsense)*sin(omega*time)
meas tran oc integ out_cos from=8u to=10u
meas tran os integ out_sin from=8u to=10u
meas tran sc integ src_cos from=8u to=10u
meas tran ss integ src_sin from=8u to=10u
meas tran out_max max v(out) from=8u to=10u
meas tran out_min min v(out) from=8u to=10u
let burst_tz_kohm = sqrt(oc^2 + os^2)/sqrt(sc^2 + ss^2)/1000
let burst_vpp = out_max - out_min
echo "burst_vpp = $&burst_vpp"
echo "burst_tz_kohm = $&burst_tz_kohm"
.endc
.end
