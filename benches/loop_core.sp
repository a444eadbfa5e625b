ruftia core loop gain, broken between fo and fb by double injection
* the blocks around the core are bench loads here, from their schematics
.include $ROOT/build/spice/ruftia_bias.spice
.include $ROOT/build/spice/ruftia_filter.spice
.include $ROOT/build/spice/ruftia_inject.spice
.include $ROOT/build/spice/ruftia_outsw.spice
.param busmode=0 vinject=1 iinject=0

vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 10meg

* shifter output levels: powered up, out gate closed, injector idle
vpd pd_h 0 0
vpdb pd_hb 0 {vdd}
voe oe_h 0 {vdd}
voeb oe_hb 0 0
vte te_h 0 {vdd*busmode}
vteb te_hb 0 {vdd*(1-busmode)}
vinj inj_h 0 0
vinjb inj_hb 0 {vdd}
vstep step_h 0 0

iin 0 in dc 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

xbias iref vb_p vb_pc vb_n vdda 0 ruftia_bias
xfilter vb_p vb_pc vb_n local_p local_pc local_n vdda 0 ruftia_filter
xcore in fo fb local_p local_pc local_n pd_h pd_hb vdda 0 ruftia_core
xinject in inj_h inj_hb step_h vdda 0 ruftia_inject
xoutsw fo out tbus oe_h oe_hb te_h te_hb vdda 0 ruftia_outsw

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
