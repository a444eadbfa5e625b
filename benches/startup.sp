ruftia start-up from a supply ramp, with a late reference and from power-down
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* 1e12 ohm from every node to ground, because a mismatch sample at ff_cold stopped on a time step
* too small in the follower's isolated well during the ramp with the reference rising
.option rshunt=1e12

* supplies ramp together over 1 us, the reference is steady in the first run
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref dc 10u pwl(0 10u 1u 10u)
rref vdda iref 10meg

* power-down from 10 us to 14 us, output enable follows, both through kit cells
vpdsrc pd_src 0 pwl(0 0 10u 0 10.001u {vddd} 14u {vddd} 14.001u 0)
voesrc oe_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 14u 0 14.001u {vddd})
xbufpd pd pd_src vddd 0 sg13g2_buf_1
xbufoe oe oe_src vddd 0 sg13g2_buf_1
vte te 0 0
vinj inj 0 0
vstep step 0 0

* every node starts from zero with the supplies; the cmut has no dc path, so its dc block
* tracks in through 10 S (0.1 ohm) until 9 us, ahead of the power-down at 10 us; a gated current
* source has no branch current, which behind a 0.1 ohm switch would have to converge to abstol
iin 0 in dc 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p
bprecharge 0 cmut_dc i = 10 * v(hold) * (v(in) - v(cmut_dc))
vhold hold 0 pwl(0 1 9u 1 9.01u 0)

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save v(out) i(vdda) i(vddd) v(vdda) v(vddd)
tran 2n 24u 0 10n uic
set wr_singlescale
wrdata startup.data v(out)

* final values, then the last exit from a 10 mV band after each event
meas tran final1 avg v(out) from=9.5u to=10u
meas tran final2 avg v(out) from=23.5u to=24u
meas tran wake_max max v(out) from=14u to=24u
let error1 = abs(v(out) - final1)
let error2 = abs(v(out) - final2)

* comparisons are spelt gt, ge and le, because > and < in a let redirect its output
let late1 = time*(error1 gt 0.01)*(time ge 1u)*(time le 10u)
let late2 = time*(error2 gt 0.01)*(time ge 14u)*(time le 24u)
let settle_ramp_us = (vecmax(late1) - 1u)*1e6
let settle_release_us = (vecmax(late2) - 14u)*1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
if settle_release_us < 0
  let settle_release_us = 0
end
let settle_us = settle_ramp_us
if settle_release_us > settle_us
  let settle_us = settle_release_us
end
set slowest = "$&settle_us"

* power after settling and in power-down, every supply with the reference current
let pa = -v(vdda)*i(vdda)
let pd = -v(vddd)*i(vddd)
meas tran pa_on avg pa from=22u to=24u
meas tran pd_on avg pd from=22u to=24u
meas tran ia_down avg i(vdda) from=13u to=14u
let power_mw = (pa_on + pd_on)*1e3
let down_supply_ua = -ia_down*1e6
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_release_us = $&settle_release_us"
echo "power_mw = $&power_mw"
echo "down_supply_ua = $&down_supply_ua"
echo "wake_out_max_v = $&wake_max"

* reference rising with vdda, then from 1 us to 2 us, settling timed from the end of its rise;
* these two runs step at most 2 ns, because at ff_cold the shifters and the follower's well turn on
* within one 10 ns step about 0.47 us into the ramp, and one sample in a few hundred stopped there
foreach case 1 2
  set name = together
  set from = 1u
  alter @iref[pwl] = [ 0 0 1u 10u ]
  if $case eq 2
    set name = late
    set from = 2u
    alter @iref[pwl] = [ 0 0 1u 0 2u 10u ]
  end
  tran 2n 10u 0 2n uic
  meas tran final avg v(out) from=9.5u to=10u
  let error = abs(v(out) - final)
  let outside = time*(error gt 0.01)*(time ge $from)
  let settle = max(0, (vecmax(outside) - $from)*1e6)
  echo "settle_{$name}_us = $&settle"
  let slowest = max($slowest, settle)
  set slowest = "$&slowest"
end
echo "settle_us = $slowest"
.endc
.end
