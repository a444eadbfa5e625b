ruftia array, eight echoes of different delays and amplitudes at typical
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU solves the eight channels' matrix in half the time of the default solver, to the same figures
.option klu
.option rshunt=1e12

vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref dc 10u pwl(0 10u 1u 10u)
rref vdda iref 10meg

* every channel on, controls through kit cells
vonsrc on_src 0 dc {vddd} pwl(0 0 1u {vddd})
xbufon oe on_src vddd 0 sg13g2_buf_1
xbufoff low 0 vddd 0 sg13g2_buf_1

* four cycles at 5 MHz under a Hann window into each element, channel k from 3 us + 0.2 us k,
* from 1 uA to 5.2 uA peak, as a wavefront crossing the row from a reflector at varying depth
.param fecho=5meg necho=4
vhold hold 0 pwl(0 1 2.5u 1 2.51u 0)
.model track_switch sw vt=0.5 ron=0.1 roff=1e12
becho0 0 echo0 i = (time > 3.0u && time < 3.0u + necho/fecho) ?
+ 1.0u*sin(2*pi*fecho*(time - 3.0u))*0.5*(1 - cos(2*pi*fecho*(time - 3.0u)/necho)) : 0
vsense0 echo0 in0 0
ccmut0 in0 0 100f
rcmut0 in0 cmut_dc0 200k
cblock0 cmut_dc0 0 100n
cpad0 in0 0 1.5p
etrack0 track0 0 in0 0 1
strack0 track0 cmut_dc0 hold 0 track_switch
becho1 0 echo1 i = (time > 3.2u && time < 3.2u + necho/fecho) ?
+ 1.6u*sin(2*pi*fecho*(time - 3.2u))*0.5*(1 - cos(2*pi*fecho*(time - 3.2u)/necho)) : 0
vsense1 echo1 in1 0
ccmut1 in1 0 100f
rcmut1 in1 cmut_dc1 200k
cblock1 cmut_dc1 0 100n
cpad1 in1 0 1.5p
etrack1 track1 0 in1 0 1
strack1 track1 cmut_dc1 hold 0 track_switch
becho2 0 echo2 i = (time > 3.4u && time < 3.4u + necho/fecho) ?
+ 2.2u*sin(2*pi*fecho*(time - 3.4u))*0.5*(1 - cos(2*pi*fecho*(time - 3.4u)/necho)) : 0
vsense2 echo2 in2 0
ccmut2 in2 0 100f
rcmut2 in2 cmut_dc2 200k
cblock2 cmut_dc2 0 100n
cpad2 in2 0 1.5p
etrack2 track2 0 in2 0 1
strack2 track2 cmut_dc2 hold 0 track_switch
becho3 0 echo3 i = (time > 3.6u && time < 3.6u + necho/fecho) ?
+ 2.8u*sin(2*pi*fecho*(time - 3.6u))*0.5*(1 - cos(2*pi*fecho*(time - 3.6u)/necho)) : 0
vsense3 echo3 in3 0
ccmut3 in3 0 100f
rcmut3 in3 cmut_dc3 200k
cblock3 cmut_dc3 0 100n
cpad3 in3 0 1.5p
etrack3 track3 0 in3 0 1
strack3 track3 cmut_dc3 hold 0 track_switch
becho4 0 echo4 i = (time > 3.8u && time < 3.8u + necho/fecho) ?
+ 3.4u*sin(2*pi*fecho*(time - 3.8u))*0.5*(1 - cos(2*pi*fecho*(time - 3.8u)/necho)) : 0
vsense4 echo4 in4 0
ccmut4 in4 0 100f
rcmut4 in4 cmut_dc4 200k
cblock4 cmut_dc4 0 100n
cpad4 in4 0 1.5p
etrack4 track4 0 in4 0 1
strack4 track4 cmut_dc4 hold 0 track_switch
becho5 0 echo5 i = (time > 4.0u && time < 4.0u + necho/fecho) ?
+ 4.0u*sin(2*pi*fecho*(time - 4.0u))*0.5*(1 - cos(2*pi*fecho*(time - 4.0u)/necho)) : 0
vsense5 echo5 in5 0
ccmut5 in5 0 100f
rcmut5 in5 cmut_dc5 200k
cblock5 cmut_dc5 0 100n
cpad5 in5 0 1.5p
etrack5 track5 0 in5 0 1
strack5 track5 cmut_dc5 hold 0 track_switch
becho6 0 echo6 i = (time > 4.2u && time < 4.2u + necho/fecho) ?
+ 4.6u*sin(2*pi*fecho*(time - 4.2u))*0.5*(1 - cos(2*pi*fecho*(time - 4.2u)/necho)) : 0
vsense6 echo6 in6 0
ccmut6 in6 0 100f
rcmut6 in6 cmut_dc6 200k
cblock6 cmut_dc6 0 100n
cpad6 in6 0 1.5p
etrack6 track6 0 in6 0 1
strack6 track6 cmut_dc6 hold 0 track_switch
becho7 0 echo7 i = (time > 4.4u && time < 4.4u + necho/fecho) ?
+ 5.2u*sin(2*pi*fecho*(time - 4.4u))*0.5*(1 - cos(2*pi*fecho*(time - 4.4u)/necho)) : 0
vsense7 echo7 in7 0
ccmut7 in7 0 100f
rcmut7 in7 cmut_dc7 200k
cblock7 cmut_dc7 0 100n
cpad7 in7 0 1.5p
etrack7 track7 0 in7 0 1
strack7 track7 cmut_dc7 hold 0 track_switch

xarray in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ low low low low low low low low oe oe oe oe oe oe oe oe low low low low low low low low
+ low low low low low low low low low low low low low low low low vddd vdda 0 ruftia_array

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
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
tran 1n 6u 0 1n

* component at 5 MHz of each out and of its source over the echo and its tail
let omega = 2*pi*5e6
set tz_min = 1e9
set tz_max = 0
foreach k 0 1 2 3 4 5 6 7
  let start = 3u + 0.2u*$k
  let stop = start + 1.6u
  meas tran baseline avg v(out$k) from=2.6u to=3u
  let vac = v(out$k) - baseline
  let out_cos = vac*cos(omega*time)
  let out_sin = vac*sin(omega*time)
  let src_cos = i(vsense$k)*cos(omega*time)
  let src_sin = i(vsense$k)*sin(omega*time)
  meas tran oc integ out_cos from=$&start to=$&stop
  meas tran os integ out_sin from=$&start to=$&stop
  meas tran sc integ src_cos from=$&start to=$&stop
  meas tran ss integ src_sin from=$&start to=$&stop
  meas tran out_max max v(out$k) from=$&start to=$&stop
  meas tran out_min min v(out$k) from=$&start to=$&stop
  let tz = sqrt(oc^2 + os^2)/sqrt(sc^2 + ss^2)/1000
  let vpp = out_max - out_min
  echo "echo{$k}_vpp = $&vpp"
  echo "echo{$k}_tz_kohm = $&tz"
  let tz_min = min($tz_min, tz)
  let tz_max = max($tz_max, tz)
  set tz_min = "$&tz_min"
  set tz_max = "$&tz_max"
end
echo "echo_tz_min_kohm = $tz_min"
echo "echo_tz_max_kohm = $tz_max"
.endc
.end
