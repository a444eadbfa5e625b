ruftia_clamp block bench: capacitance at rest, the level of in at 100 uA either way, supply current
.include $ROOT/build/spice/ruftia_bias.spice
.include $ROOT/build/spice/ruftia_filter.spice
.include $ROOT/build/spice/ruftia_amp.spice
.include $ROOT/build/spice/ruftia_follower.spice
.include $ROOT/build/spice/ruftia_feedback.spice
.option method=gear reltol=1e-4
.param iclamp=0 down=0

vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 10meg
xbias iref vb_p vb_pc vb_n vdda 0 ruftia_bias
xfilter vb_p vb_pc vb_n local_p local_pc local_n vdda 0 ruftia_filter

* the channel's amplifier holds rest at the level of in, with the element and pad on it
xamp rest v2 local_p local_pc 0 vdda 0 ruftia_amp
xfollower v2 fo local_n vdda vdda 0 ruftia_follower
xfeedback rest fo 0 ruftia_feedback
crest rest 0 1.6p
rload fo 0 10k
cload fo 0 2p

* the clamp's in hangs 100 kOhm from rest, as Rf holds it in the channel
iin 0 in dc {iclamp} ac 1
rhold rest in 100k
vpd pd_src 0 {down*vdd}
rpd pd_src pd 1k
vsupply vdda vdda_clamp 0
xdut in pd vb_p vdda_clamp 0 ruftia_clamp

.control
set num_threads=1
save v(in) v(rest) i(vsupply)

op
let rest_v = v(rest)
let supply_ua = 1e6*i(vsupply)
echo "rest_v = $&rest_v"
echo "supply_ua = $&supply_ua"

* input capacitance at rest, the 100 kOhm taken off
ac lin 1 1meg 1meg
let admittance = 1/v(in) - 1/100k
let c_in_ff = 1e15*imag(admittance)/(2*pi*1e6)
echo "c_in_ff = $&c_in_ff"

* in at 100 uA into the clamp and out of it
alterparam iclamp = 100u
reset
op
let high_mv = 1e3*(v(in) - v(rest))
echo "high_mv = $&high_mv"
alterparam iclamp = -100u
reset
op
let low_mv = 1e3*(v(rest) - v(in))
echo "low_mv = $&low_mv"

* powered down
alterparam iclamp = 0
alterparam down = 1
reset
op
let down_supply_ua = 1e6*i(vsupply)
echo "down_supply_ua = $&down_supply_ua"
.endc
.end
