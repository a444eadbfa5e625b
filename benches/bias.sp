ruftia_bias with the devices of one channel, operating point, vb_p noise and start-up
.include $ROOT/build/spice/ruftia_filter.spice
.include $ROOT/build/spice/ruftia_amp.spice
.include $ROOT/build/spice/ruftia_follower.spice

* supplies, one meter per block
* the reference current passes the bias meter, and its waveform is set before each ramp
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vbias vdda vdda_bias 0
vamp vdda vdda_amp 0
vfollower vdda vdda_follower 0
iref vdda_bias iref dc 10u ac 1 pwl(0 10u 1u 10u)
rref vdda_bias iref 10meg

xbias iref vb_p vb_pc vb_n vdda_bias 0 ruftia_bias

* channel load behind its own filters, powered up
* 100 kOhm from fo holds the input at its operating point, with Cf and the input
* capacitance of the channel so that the loop stays stable through the ramp
xfilter vb_p vb_pc vb_n local_p local_pc local_n vdda_amp 0 ruftia_filter
xamp in v2 local_p local_pc 0 vdda_amp 0 ruftia_amp
xfollower v2 fo local_n vdda_follower vdda_follower 0 ruftia_follower
rfb fo in 100k
cfb fo in 72f
cin in 0 2p
cfo fo 0 2p

* a copy of the start-up pull-down at the block's own terminal voltages, since an extracted
* netlist renumbers the block's devices
ecopys copy_s 0 vb_p 0 1
ecopyg copy_g 0 xbias.ready 0 1
xcopy 0 copy_g copy_s vdda_bias sg13_hv_pmos w=10u l=1u ng=1 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1

op
let i_m4_ma = 1e3*i(vamp)
let i_sink_ma = 1e3*i(vfollower)
let v1_v = v(xamp.v1)
let v3_v = v(xamp.v3)
let i_bias_ma = 1e3*i(vbias)
echo "i_m4_ma = $&i_m4_ma"
echo "i_sink_ma = $&i_sink_ma"
echo "v1_v = $&v1_v"
echo "v3_v = $&v3_v"
echo "i_bias_ma = $&i_bias_ma"

* start-up pull-down and every line at the operating point
let pulldown_na = 1e9*abs(@n.xcopy.nsg13_hv_pmos[ids])
echo "pulldown_na = $&pulldown_na"
set oplines = ( )
foreach line vb_p vb_pc vb_n
  let value = v($line)
  set oplines = ( $oplines "$&value" )
end

* every noise source of the deck counts, the channel's own devices included
noise v(vb_p) iref lin 1 5meg 5meg 1
let vbp_noise_nv = 1e9*noise1.onoise_spectrum
echo "vbp_noise_nv = $&vbp_noise_nv"

* settling after vdda and iref are both up, against the last sample of each line
* cases: reference steady through the ramp, rising with vdda, and rising from 1 us to 2 us
save v(vb_p) v(vb_pc) v(vb_n)
set slowest = 0
set spread = 0
foreach case 1 2 3
  set name = steady
  set from = 1u
  alter @iref[pwl] = [ 0 10u 1u 10u ]
  if $case eq 2
    set name = together
    alter @iref[pwl] = [ 0 0 1u 10u ]
  end
  if $case eq 3
    set name = late
    set from = 2u
    alter @iref[pwl] = [ 0 0 1u 0 2u 10u ]
  end
  tran 2n 10u 0 5n
  let last = length(time) - 1
  let latest = 0
  let index = 0
  foreach line vb_p vb_pc vb_n
    let error = abs(v($line) - v($line)[last])
    let latest = max(latest, vecmax(time*(error gt 1m)))
    let index = index + 1
    let away = abs(v($line)[last] - $oplines[$&index])
    let spread = max($spread, away)
    set spread = "$&spread"
  end
  let settle = max(0, 1e6*(latest - $from))
  echo "settle_{$name}_us = $&settle"
  let slowest = max($slowest, settle)
  set slowest = "$&slowest"
end
echo "settle_us = $slowest"

* every case starts from an unpowered bias, and a second state would leave a line away from the
* operating point at the end
let state_spread_mv = 1e3*$spread
echo "state_spread_mv = $&state_spread_mv"
.endc
.end
