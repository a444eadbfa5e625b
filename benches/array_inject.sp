ruftia array injected charge on the test bus with seven channels off and one selected
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU solves the eight channels' matrix in half the time of the default solver, to the same figures
.option klu

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref 10u
rref vdda iref 10meg

* channel 3 selected: its bus gate and injector switch close at 1.5 us and its step rises at 7.5 us
vbussrc bus_src 0 pwl(0 0 1.5u 0 1.501u {vddd})
vstepsrc step_src 0 pwl(0 0 7.5u 0 7.501u {vddd})
xbufte te3 bus_src vddd 0 sg13g2_buf_2
xbufinj inj3 bus_src vddd 0 sg13g2_buf_2
xbufstep step3 step_src vddd 0 sg13g2_buf_2

* the other seven powered down with their outputs disabled, every control through kit cells
xbufhigh high vddd vddd 0 sg13g2_buf_1
xbuflow low 0 vddd 0 sg13g2_buf_1

* a 1 MHz burst from 3 us into channel 3, for its transimpedance to tbus
.param tcal=3u
bcal 0 source i = (time > tcal && time < tcal + 3u) ?
+ 5u*sin(2*pi*1meg*(time - tcal))*0.5*(1 - cos(2*pi*1meg*(time - tcal)/3)) : 0
vsense source in3 0

* every element behind its pad; the dc blocks are charged to the operating point of in by
* buffered copies of in until 2.5 us
vhold hold 0 pwl(0 1 2.5u 1 2.51u 0)
.model track_switch sw vt=0.5 ron=10 roff=1e12
ccmut0 in0 0 100f
rcmut0 in0 cmut_dc0 200k
cblock0 cmut_dc0 0 100n
cpad0 in0 0 1.5p
etrack0 track0 0 in0 0 1
strack0 track0 cmut_dc0 hold 0 track_switch
ccmut1 in1 0 100f
rcmut1 in1 cmut_dc1 200k
cblock1 cmut_dc1 0 100n
cpad1 in1 0 1.5p
etrack1 track1 0 in1 0 1
strack1 track1 cmut_dc1 hold 0 track_switch
ccmut2 in2 0 100f
rcmut2 in2 cmut_dc2 200k
cblock2 cmut_dc2 0 100n
cpad2 in2 0 1.5p
etrack2 track2 0 in2 0 1
strack2 track2 cmut_dc2 hold 0 track_switch
ccmut3 in3 0 100f
rcmut3 in3 cmut_dc3 200k
cblock3 cmut_dc3 0 100n
cpad3 in3 0 1.5p
etrack3 track3 0 in3 0 1
strack3 track3 cmut_dc3 hold 0 track_switch
ccmut4 in4 0 100f
rcmut4 in4 cmut_dc4 200k
cblock4 cmut_dc4 0 100n
cpad4 in4 0 1.5p
etrack4 track4 0 in4 0 1
strack4 track4 cmut_dc4 hold 0 track_switch
ccmut5 in5 0 100f
rcmut5 in5 cmut_dc5 200k
cblock5 cmut_dc5 0 100n
cpad5 in5 0 1.5p
etrack5 track5 0 in5 0 1
strack5 track5 cmut_dc5 hold 0 track_switch
ccmut6 in6 0 100f
rcmut6 in6 cmut_dc6 200k
cblock6 cmut_dc6 0 100n
cpad6 in6 0 1.5p
etrack6 track6 0 in6 0 1
strack6 track6 cmut_dc6 hold 0 track_switch
ccmut7 in7 0 100f
rcmut7 in7 cmut_dc7 200k
cblock7 cmut_dc7 0 100n
cpad7 in7 0 1.5p
etrack7 track7 0 in7 0 1
strack7 track7 cmut_dc7 hold 0 track_switch

xarray in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ high high high low high high high high low low low high low low low low low low low te3 low low low low
+ low low low inj3 low low low low low low low step3 low low low low vddd vdda 0 ruftia_array

rload0 out0 0 10k
cload0 out0 0 2p
rload1 out1 0 10k
cload1 out1 0 2p
rload2 out2 0 10k
cload2 out2 0 2p
rload3 out3 0 10k
cload3 out3 0 2p
rload4 out4 0 10k
cload4 out4 0 2p
rload5 out5 0 10k
cload5 out5 0 2p
rload6 out6 0 10k
cload6 out6 0 2p
rload7 out7 0 10k
cload7 out7 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

* cinj from the kit's model of the drawn size at this corner
xcinj_model 0 0 cap_cmim w=1.77u l=1.78u

.control
set num_threads=1
save v(tbus) i(vsense) v(vdda)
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
let cinj = @c.xcinj_model.c1[capacitance]

* the step driver swings the bottom plate from vssa to vdda, so the step is vdda itself
meas tran base avg v(tbus) from=7.3u to=7.5u
meas tran area integ v(tbus) from=7.5u to=7.7u
meas tran vstep avg v(vdda) from=7.6u to=7.7u
let expected = cinj*vstep*tz_bus
let area_vns = (base*200n - area)*1e9
let area_error_pct = 100*((base*200n - area)/expected - 1)
let tz_bus_kohm = tz_bus/1000
let cinj_ff = cinj*1e15
echo "tz_bus_kohm = $&tz_bus_kohm"
echo "cinj_ff = $&cinj_ff"
echo "vstep_v = $&vstep"
echo "area_vns = $&area_vns"
echo "area_error_pct = $&area_error_pct"
.endc
.end
