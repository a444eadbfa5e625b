ruftia_bias with the devices of one channel, operating point, vb_p noise and supply ramp

* supplies, one meter per block
* the reference is steady through the ramp, as from an external source, and its
* current passes the bias meter
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vbias vdda vdda_bias 0
vamp vdda vdda_amp 0
vfollower vdda vdda_follower 0
iref vdda_bias iref dc 10u ac 1
rref vdda_bias iref 10meg

xbias iref vb_p vb_pc vb_nc vb_n vdda_bias 0 ruftia_bias

* channel load, powered up
* 100 kOhm from fo holds the input at its operating point, with Cf and the input
* capacitance of the channel so that the loop stays stable through the ramp
xamp in v2 vb_p vb_pc vb_nc 0 vdda_amp 0 ruftia_amp
xfollower v2 fo vb_n vdda_follower vdda_follower 0 ruftia_follower
rfb fo in 100k
cfb fo in 72f
cin in 0 2p
cfo fo 0 2p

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

* every noise source of the deck counts, the channel's own devices included
noise v(vb_p) iref lin 1 5meg 5meg 1
let vbp_noise_nv = 1e9*noise1.onoise_spectrum
echo "vbp_noise_nv = $&vbp_noise_nv"

* settling after the end of the ramp, against the last sample of each line
save v(vb_p) v(vb_pc) v(vb_nc) v(vb_n)
tran 2n 8u 0 5n
let last = length(time) - 1
let latest = 0
foreach line vb_p vb_pc vb_nc vb_n
  let error = abs(v($line) - v($line)[last])
  let latest = max(latest, vecmax(time*(error gt 1m)))
end
let settle_us = 1e6*(latest - 1u)
echo "settle_us = $&settle_us"
.endc
.end
