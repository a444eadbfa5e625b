ruftia tester sequence with the controller: power-down, wake and inject, two injections, reset, echo
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $ROOT/benches/ctrl_io.sp
.option method=gear reltol=1e-4

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref 10u
rref vdda iref 10meg

* tester and controller, times as printed by tester_testmode
xctrl pd oe te inj step vddd 0 ctrl_io_testmode

* a 1 MHz burst from 10.5 us, while the bus is on and before the step,
* then the echo at 5 MHz from 31 us in normal mode
.param tcal=10.5u techo=31u
bcal 0 source i = (time > tcal && time < tcal + 3u) ?
+ 5u*sin(2*pi*1meg*(time - tcal))*0.5*(1 - cos(2*pi*1meg*(time - tcal)/3)) : 0
becho 0 source i = (time > techo && time < techo + 0.8u) ?
+ 5u*sin(2*pi*5meg*(time - techo))*0.5*(1 - cos(2*pi*5meg*(time - techo)/4)) : 0
vsense source in 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

* the cmut carries no dc, so its dc block tracks a buffered copy of in through 0.1 ohm
* (10 ns into 100 nF) and is released at 2.3 us, after in has settled (startup: within
* 0.8 us of the end of the 1 us supply ramp) and ahead of the power-down at 2.47 us
eprecharge precharge 0 in 0 1
sprecharge precharge cmut_dc hold 0 precharge_switch
vhold hold 0 pwl(0 1 2.3u 1 2.31u 0)
.model precharge_switch sw vt=0.5 ron=0.1 roff=1e12

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

* cinj from the kit's model of the drawn size at this corner, since the extracted channel renames its devices
xcinj_model 0 0 cap_cmim w=1.77u l=1.78u

.control
set num_threads=1
save v(out) v(tbus) v(in) v(xdut.fo) v(cmut_dc) i(vsense) i(vdda) v(xdut.xchannel.xinject.bot) v(xdut.xchannel.xinject.top)
tran 1n 34u 0 1n

* supply current with channel 0 powered down, and on
meas tran ia_down avg i(vdda) from=5u to=8u
meas tran ia_on avg i(vdda) from=33u to=34u
let down_supply_ua = -ia_down*1e6
let on_supply_ua = -ia_on*1e6

* transimpedance from in to tbus at 1 MHz
meas tran calbase avg v(tbus) from=10u to=10.5u
let omega = 2*pi*1e6
let bus_ac = v(tbus) - calbase
let bus_cos = bus_ac*cos(omega*time)
let bus_sin = bus_ac*sin(omega*time)
let cal_cos = i(vsense)*cos(omega*time)
let cal_sin = i(vsense)*sin(omega*time)
meas tran bc integ bus_cos from=10.5u to=14u
meas tran bs integ bus_sin from=10.5u to=14u
meas tran cc integ cal_cos from=10.5u to=14u
meas tran cs integ cal_sin from=10.5u to=14u
let tz_bus = sqrt(bc^2 + bs^2)/sqrt(cc^2 + cs^2)

* the injector's capacitance from the kit's model of its drawn size at this corner
let cinj = @c.xcinj_model.c1[capacitance]

* injected areas on tbus, 200 ns against the 200 ns before each step
meas tran base1 avg v(tbus) from=14.41u to=14.61u
meas tran area1 integ v(tbus) from=14.61u to=14.81u
meas tran low1 avg v(xdut.xchannel.xinject.bot) from=14.41u to=14.61u
meas tran high1 avg v(xdut.xchannel.xinject.bot) from=14.71u to=14.81u
meas tran base2 avg v(tbus) from=20.91u to=21.11u
meas tran area2 integ v(tbus) from=21.11u to=21.31u
meas tran low2 avg v(xdut.xchannel.xinject.bot) from=20.91u to=21.11u
meas tran high2 avg v(xdut.xchannel.xinject.bot) from=21.21u to=21.31u
let expected1 = cinj*(high1 - low1)*tz_bus
let expected2 = cinj*(high2 - low2)*tz_bus
let wake_area_error_pct = 100*((base1*200n - area1)/expected1 - 1)
let second_area_error_pct = 100*((base2*200n - area2)/expected2 - 1)
let wake_area_vns = (base1*200n - area1)*1e9

* top plate when a reset opens the injector with its step high
meas tran reset_top_min_v min v(xdut.xchannel.xinject.top) from=27.9u to=28.5u

* fo against in while the channel is quiet in normal mode
let fo_in = v(xdut.fo) - v(in)
meas tran fo_in_avg avg fo_in from=30.3u to=31u
let fo_offset_mv = fo_in_avg*1e3

* echo through the whole circuit at 5 MHz
meas tran baseline avg v(out) from=30u to=31u
let omega = 2*pi*5e6
let vac = v(out) - baseline
let out_cos = vac*cos(omega*time)
let out_sin = vac*sin(omega*time)
let src_cos = i(vsense)*cos(omega*time)
let src_sin = i(vsense)*sin(omega*time)
meas tran oc integ out_cos from=31u to=33u
meas tran os integ out_sin from=31u to=33u
meas tran sc integ src_cos from=31u to=33u
meas tran ss integ src_sin from=31u to=33u
let burst_tz_kohm = sqrt(oc^2 + os^2)/sqrt(sc^2 + ss^2)/1000
let tz_bus_kohm = tz_bus/1000
let cinj_ff = cinj*1e15
let vstep_v = high1 - low1

echo "down_supply_ua = $&down_supply_ua"
echo "on_supply_ua = $&on_supply_ua"
echo "tz_bus_kohm = $&tz_bus_kohm"
echo "cinj_ff = $&cinj_ff"
echo "vstep_v = $&vstep_v"
echo "wake_area_vns = $&wake_area_vns"
echo "wake_area_error_pct = $&wake_area_error_pct"
echo "second_area_error_pct = $&second_area_error_pct"
echo "fo_offset_mv = $&fo_offset_mv"
echo "burst_tz_kohm = $&burst_tz_kohm"
.endc
.end
