ruftia loop gain, broken between fo and fb by double injection
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/build/spice/ruftia_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param busmode=0 vinject=1 iinject=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 {vddd*busmode}
vinj inj 0 0
vstep step 0 0

iin 0 in dc 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

* the macro as in ruftia, with fo and fb apart
xbias iref vb_p vb_pc vb_n vdda 0 ruftia_bias
xchannel in out tbus fo fb vb_p vb_pc vb_n pd oe te inj step vddd vdda 0 ruftia_channel

* voltage injection in series, current injection into fo
vbreak fb fo dc 0 ac {vinject}
ibreak 0 fo dc 0 ac {iinject}

rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1

* normal mode
alterparam busmode = 0
alterparam vinject = 1
alterparam iinject = 0
reset
ac dec 100 100k 3g
let tv = -v(fo)/v(fb)
alterparam vinject = 0
alterparam iinject = 1
reset
ac dec 100 100k 3g
let ti = -(i(vbreak) + 1)/i(vbreak)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phase_c find tphase when tmag=1 fall=1
let pm = 180 + phase_c
let fc_mhz = fc/1e6
echo "pm_normal = $&pm"
echo "fc_normal_mhz = $&fc_mhz"
set pm_normal = "$&pm"
set wr_singlescale
wrdata loop.data tmag tphase

* bus switch closed
alterparam busmode = 1
alterparam vinject = 1
alterparam iinject = 0
reset
ac dec 100 100k 3g
let tv = -v(fo)/v(fb)
alterparam vinject = 0
alterparam iinject = 1
reset
ac dec 100 100k 3g
let ti = -(i(vbreak) + 1)/i(vbreak)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phase_c find tphase when tmag=1 fall=1
let pm = 180 + phase_c
let fc_mhz = fc/1e6
echo "pm_bus = $&pm"
echo "fc_bus_mhz = $&fc_mhz"
set pm_bus = "$&pm"

let pm_deg = $pm_normal
if $pm_bus < pm_deg
  let pm_deg = $pm_bus
end
echo "pm_deg = $&pm_deg"
.endc
.end
