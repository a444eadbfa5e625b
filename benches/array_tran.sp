ruftia array start-up, one channel powered down and woken during a 1 Vpp tone, power a channel
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU solves the eight channels' matrix in half the time of the default solver, to the same figures
.option klu
.option rshunt=1e12

* supplies ramp together over 1 us, as in the single channel's start-up
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref dc 10u pwl(0 10u 1u 10u)
rref vdda iref 10meg

* event times; the tone starts once the bias lines under eight channels are within 1 mV (3.7 us
* after the ramp at ss_cold), since a drifting out reads as disturbance, and channel 2 is powered
* down and woken two and four tone periods after a clean reference of two periods
.param ftone=3meg ttrack=4.8u ttone=4.9u tclean=5u
.param tdown={tclean + 2/ftone} twake={tclean + 4/ftone} tstop={tclean + 6/ftone}
.csparam ftone={ftone} ttrack={ttrack} ttone={ttone} tclean={tclean} tdown={tdown} twake={twake} tstop={tstop}

* channel 2's power-down and output enable through kit cells, the others on
vpdsrc pd_src 0 pwl(0 0 {tdown} 0 {tdown + 1n} {vddd} {twake} {vddd} {twake + 1n} 0)
voesrc oe_src 0 pwl(0 {vddd} {tdown} {vddd} {tdown + 1n} 0 {twake} 0 {twake + 1n} {vddd})
xbufpd pd2 pd_src vddd 0 sg13g2_buf_1
xbufoe oe2 oe_src vddd 0 sg13g2_buf_1
vonsrc on_src 0 dc {vddd} pwl(0 0 1u {vddd})
xbufon oe on_src vddd 0 sg13g2_buf_1
xbufoff pd 0 vddd 0 sg13g2_buf_1
vte te 0 0
vinj inj 0 0
vstep step 0 0

* each element behind its pad; its dc block tracks a buffered copy of in through 0.1 Ohm until
* ttrack, since the element has no dc path and every node starts from zero
vhold hold 0 pwl(0 1 {ttrack} 1 {ttrack + 10n} 0)
.model track_switch sw vt=0.5 ron=0.1 roff=1e12
btone0 0 in0 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut0 in0 0 100f
rcmut0 in0 cmut_dc0 200k
cblock0 cmut_dc0 0 100n
cpad0 in0 0 1.5p
etrack0 track0 0 in0 0 1
strack0 track0 cmut_dc0 hold 0 track_switch
btone1 0 in1 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut1 in1 0 100f
rcmut1 in1 cmut_dc1 200k
cblock1 cmut_dc1 0 100n
cpad1 in1 0 1.5p
etrack1 track1 0 in1 0 1
strack1 track1 cmut_dc1 hold 0 track_switch
btone2 0 in2 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut2 in2 0 100f
rcmut2 in2 cmut_dc2 200k
cblock2 cmut_dc2 0 100n
cpad2 in2 0 1.5p
etrack2 track2 0 in2 0 1
strack2 track2 cmut_dc2 hold 0 track_switch
btone3 0 in3 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut3 in3 0 100f
rcmut3 in3 cmut_dc3 200k
cblock3 cmut_dc3 0 100n
cpad3 in3 0 1.5p
etrack3 track3 0 in3 0 1
strack3 track3 cmut_dc3 hold 0 track_switch
btone4 0 in4 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut4 in4 0 100f
rcmut4 in4 cmut_dc4 200k
cblock4 cmut_dc4 0 100n
cpad4 in4 0 1.5p
etrack4 track4 0 in4 0 1
strack4 track4 cmut_dc4 hold 0 track_switch
btone5 0 in5 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut5 in5 0 100f
rcmut5 in5 cmut_dc5 200k
cblock5 cmut_dc5 0 100n
cpad5 in5 0 1.5p
etrack5 track5 0 in5 0 1
strack5 track5 cmut_dc5 hold 0 track_switch
btone6 0 in6 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut6 in6 0 100f
rcmut6 in6 cmut_dc6 200k
cblock6 cmut_dc6 0 100n
cpad6 in6 0 1.5p
etrack6 track6 0 in6 0 1
strack6 track6 cmut_dc6 hold 0 track_switch
btone7 0 in7 i = time > ttone ? 5.1u*sin(2*pi*ftone*(time - ttone)) : 0
ccmut7 in7 0 100f
rcmut7 in7 cmut_dc7 200k
cblock7 cmut_dc7 0 100n
cpad7 in7 0 1.5p
etrack7 track7 0 in7 0 1
strack7 track7 cmut_dc7 hold 0 track_switch

xarray in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ pd pd pd2 pd pd pd pd pd oe oe oe2 oe oe oe oe oe te te te te te te te te
+ inj inj inj inj inj inj inj inj step step step step step step step step vddd vdda 0 ruftia_array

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

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vdda) i(vddd) v(vdda) v(vddd)

* 500 points a tone period, so that a period back is a whole number of points after linearize;
* steps of at most 2 ns leave under 0.1 mV of interpolation error on the tone (reference_mv)
let period = 1/ftone
let tstep = period/500
tran $&tstep $&tstop 0 2n uic

* power with every channel settled, before the tone, over eight channels
let pa = -v(vdda)*i(vdda)
let pd = -v(vddd)*i(vddd)
let from = ttrack - 0.2u
meas tran pa_on avg pa from=$&from to=$&ttrack
meas tran pd_on avg pd from=$&from to=$&ttrack
let power_mw = (pa_on + pd_on)*1e3/8
echo "power_mw = $&power_mw"

* start-up: every out's last exit from a 10 mV band around its value before the tracking ends
set slowest = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran final avg v(out$k) from=$&from to=$&ttrack
  let outside = time*(abs(v(out$k) - final) gt 0.01)*(time ge 1u)*(time le ttone)
  let settle = max(0, vecmax(outside) - 1u)
  let slowest = max($slowest, settle)
  set slowest = "$&slowest"
end
* a band left within 0.3 us of the window's end is not settled, so the whole run stands as the figure
let settle_us = $slowest*1e6
let open_us = (ttone - 1u - 0.3u)*1e6
if settle_us > open_us
  let settle_us = tstop*1e6
end
echo "settle_us = $&settle_us"

* disturbance: each receiving out against itself whole tone periods earlier, in the clean window
linearize v(out0) v(out1) v(out3) v(out4) v(out5) v(out6) v(out7)
let points = 500
let clean = floor(tclean/tstep + 0.5)
let down = floor(tdown/tstep + 0.5)
let wake = floor(twake/tstep + 0.5)
set reference = 0
set after_down = 0
set after_wake = 0
foreach k 0 1 3 4 5 6 7
  let out = v(out$k)
  let now = out[clean + points, down - 1]
  let before = out[clean, clean + points - 1]
  let worst = vecmax(abs(now - before))
  let reference = max($reference, worst)
  set reference = "$&reference"
  let now = out[down, wake - 1]
  let before = out[clean, down - 1]
  let worst = vecmax(abs(now - before))
  let after_down = max($after_down, worst)
  set after_down = "$&after_down"
  let now = out[wake, wake + 2*points - 1]
  let before = out[clean, down - 1]
  let worst = vecmax(abs(now - before))
  let after_wake = max($after_wake, worst)
  set after_wake = "$&after_wake"
end
let reference_mv = 1e3*$reference
let down_mv = 1e3*$after_down
let wake_mv = 1e3*$after_wake
let disturbance_mv = max(down_mv, wake_mv)
echo "reference_mv = $&reference_mv"
echo "down_disturbance_mv = $&down_mv"
echo "wake_disturbance_mv = $&wake_mv"
echo "disturbance_mv = $&disturbance_mv"
.endc
.end
