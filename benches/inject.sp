ruftia injected charge on the test bus against cinj x vstep x transimpedance
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref 10u
rref vdda iref 10meg

* bus and injector switch close at 1.5 us, the step rises at 7.5 us, all through kit cells
vbussrc bus_src 0 pwl(0 0 1.5u 0 1.501u {vddd})
vstepsrc step_src 0 pwl(0 0 7.5u 0 7.501u {vddd})
xbufte te bus_src vddd 0 sg13g2_buf_2
xbufinj inj bus_src vddd 0 sg13g2_buf_2
xbufstep step step_src vddd 0 sg13g2_buf_2
vpd pd 0 0
voe oe 0 dc {vddd} pwl(0 0 1u {vddd})

* a 1 MHz burst from 3 us on the same path, for the transimpedance to tbus
.param tcal=3u
bcal 0 source i = (time > tcal && time < tcal + 3u) ?
+ 5u*sin(2*pi*1meg*(time - tcal))*0.5*(1 - cos(2*pi*1meg*(time - tcal)/3)) : 0
vsense source in 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

* the cmut carries no dc, so its dc block is charged to the operating point of in by a
* buffered copy of in until 2.5 us
eprecharge precharge 0 in 0 1
sprecharge precharge cmut_dc hold 0 precharge_switch
vhold hold 0 pwl(0 1 2.5u 1 2.51u 0)
.model precharge_switch sw vt=0.5 ron=10 roff=1e12

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

* cinj from the kit's model of the drawn size at this corner, since the extracted channel renames its devices
xcinj_model 0 0 cap_cmim w=1.77u l=1.78u

.control
set num_threads=1
save v(tbus) i(vsense) v(xdut.xchannel.xinject.bot)
tran 1n 7.8u 0 2n

meas tran calbase avg v(tbus) from=2.5u to=3u
let omega = 2*pi*1e6
let bus_ac = v(tbus) - calbase
let bus_cos = bus_ac*cos(omega*time)
let bus_sin = bus_ac*sin(omega*time)
let cal_cos = i(vsense)*cos(omega*time)
let cal_sin = i(vsense)*sin(omega*time)
meas tran bc integ bus_cos from=3u to=6.5u
meas tran bs integ bus_sin from=3u to=6.5u
meas tran cc integ cal_cos from=3u to=6.5u
meas tran cs integ cal_sin from=3u to=6.5u
let tz_bus = sqrt(bc^2 + bs^2)/sqrt(cc^2 + cs^2)

* the injector's capacitance from the kit's model of its drawn size at this corner
let cinj = @c.xcinj_model.c1[capacitance]

meas tran base avg v(tbus) from=7.3u to=7.5u
meas tran area integ v(tbus) from=7.5u to=7.7u
meas tran low avg v(xdut.xchannel.xinject.bot) from=7.3u to=7.5u
meas tran high avg v(xdut.xchannel.xinject.bot) from=7.6u to=7.7u
let expected = cinj*(high - low)*tz_bus
let area_vns = (base*200n - area)*1e9
let area_error_pct = 100*((base*200n - area)/expected - 1)
let tz_bus_kohm = tz_bus/1000
let cinj_ff = cinj*1e15
let vstep_v = high - low
echo "tz_bus_kohm = $&tz_bus_kohm"
echo "cinj_ff = $&cinj_ff"
echo "vstep_v = $&vstep_v"
echo "area_vns = $&area_vns"
echo "area_error_pct = $&area_error_pct"
set wr_singlescale
wrdata pulse.data v(tbus)
.endc
.end
