ruftia distortion at 1 Vpp output and 3 MHz
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ipeak=5u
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

iin 0 in dc 0 ac 1 sin(0 {ipeak} 3meg)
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
save v(out) v(xdut.fo)

* amplitude for 1.0 Vpp from this corner's own transimpedance
ac lin 1 3e6 3e6
let tz3 = mag(v(out))
let ipeak = 0.5/tz3
let tz_3meg_kohm = tz3/1000
set tz_3meg_kohm = "$&tz_3meg_kohm"
alterparam ipeak = $&ipeak
reset

* eight periods to settle, the ninth is analysed
set fourgridsize = 512
tran 0.2n 3u 0 0.5n
meas tran vmax max v(out) from=2.6667u to=3u
meas tran vmin min v(out) from=2.6667u to=3u
let out_vpp = vmax - vmin
fourier 3e6 v(xdut.fo)
let thd_fo_db = 20*log10(thd11/100)
* each fourier call numbers its results, so the second is thd21
fourier 3e6 v(out)
let thd_db = 20*log10(thd21/100)
echo "tz_3meg_kohm = $tz_3meg_kohm"
echo "out_vpp = $&out_vpp"
echo "thd_fo_db = $&thd_fo_db"
echo "thd_db = $&thd_db"
.endc
.end
