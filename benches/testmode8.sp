ruftia eight-channel tester sequence: the controller's lines on every channel, injection at both ends of the bus
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies up from the operating point, with the controller in reset; the array's start-up has its own bench
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* tester and controller; the edges reach the buffers 1 ns after the times that tester_testmode8 prints
atester null [tpd0 toe0 tte0 tinj0 tstep0 tpd1 toe1 tte1 tinj1 tstep1 tpd2 toe2 tte2 tinj2 tstep2 tpd3 toe3 tte3 tinj3 tstep3 tpd4 toe4 tte4 tinj4 tstep4 tpd5 toe5 tte5 tinj5 tstep5 tpd6 toe6 tte6 tinj6 tstep6 tpd7 toe7 tte7 tinj7 tstep7] tester8
.model tester8 d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/tester_testmode8.vvp"]
abridge [tpd0 toe0 tte0 tinj0 tstep0 tpd1 toe1 tte1 tinj1 tstep1 tpd2 toe2 tte2 tinj2 tstep2 tpd3 toe3 tte3 tinj3 tstep3 tpd4 toe4 tte4 tinj4 tstep4 tpd5 toe5 tte5 tinj5 tstep5 tpd6 toe6 tte6 tinj6 tstep6 tpd7 toe7 tte7 tinj7 tstep7] [apd0 aoe0 ate0 ainj0 astep0 apd1 aoe1 ate1 ainj1 astep1 apd2 aoe2 ate2 ainj2 astep2 apd3 aoe3 ate3 ainj3 astep3 apd4 aoe4 ate4 ainj4 astep4 apd5 aoe5 ate5 ainj5 astep5 apd6 aoe6 ate6 ainj6 astep6 apd7 aoe7 ate7 ainj7 astep7] bridge8
.model bridge8 dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n

* the 40 lines through kit buffers at vddd
xpd0 pd0 apd0 vddd 0 sg13g2_buf_2
xoe0 oe0 aoe0 vddd 0 sg13g2_buf_2
xte0 te0 ate0 vddd 0 sg13g2_buf_2
xinj0 inj0 ainj0 vddd 0 sg13g2_buf_2
xstep0 step0 astep0 vddd 0 sg13g2_buf_2
xpd1 pd1 apd1 vddd 0 sg13g2_buf_2
xoe1 oe1 aoe1 vddd 0 sg13g2_buf_2
xte1 te1 ate1 vddd 0 sg13g2_buf_2
xinj1 inj1 ainj1 vddd 0 sg13g2_buf_2
xstep1 step1 astep1 vddd 0 sg13g2_buf_2
xpd2 pd2 apd2 vddd 0 sg13g2_buf_2
xoe2 oe2 aoe2 vddd 0 sg13g2_buf_2
xte2 te2 ate2 vddd 0 sg13g2_buf_2
xinj2 inj2 ainj2 vddd 0 sg13g2_buf_2
xstep2 step2 astep2 vddd 0 sg13g2_buf_2
xpd3 pd3 apd3 vddd 0 sg13g2_buf_2
xoe3 oe3 aoe3 vddd 0 sg13g2_buf_2
xte3 te3 ate3 vddd 0 sg13g2_buf_2
xinj3 inj3 ainj3 vddd 0 sg13g2_buf_2
xstep3 step3 astep3 vddd 0 sg13g2_buf_2
xpd4 pd4 apd4 vddd 0 sg13g2_buf_2
xoe4 oe4 aoe4 vddd 0 sg13g2_buf_2
xte4 te4 ate4 vddd 0 sg13g2_buf_2
xinj4 inj4 ainj4 vddd 0 sg13g2_buf_2
xstep4 step4 astep4 vddd 0 sg13g2_buf_2
xpd5 pd5 apd5 vddd 0 sg13g2_buf_2
xoe5 oe5 aoe5 vddd 0 sg13g2_buf_2
xte5 te5 ate5 vddd 0 sg13g2_buf_2
xinj5 inj5 ainj5 vddd 0 sg13g2_buf_2
xstep5 step5 astep5 vddd 0 sg13g2_buf_2
xpd6 pd6 apd6 vddd 0 sg13g2_buf_2
xoe6 oe6 aoe6 vddd 0 sg13g2_buf_2
xte6 te6 ate6 vddd 0 sg13g2_buf_2
xinj6 inj6 ainj6 vddd 0 sg13g2_buf_2
xstep6 step6 astep6 vddd 0 sg13g2_buf_2
xpd7 pd7 apd7 vddd 0 sg13g2_buf_2
xoe7 oe7 aoe7 vddd 0 sg13g2_buf_2
xte7 te7 ate7 vddd 0 sg13g2_buf_2
xinj7 inj7 ainj7 vddd 0 sg13g2_buf_2
xstep7 step7 astep7 vddd 0 sg13g2_buf_2

* each element as in the single macro's testmode bench, 200 kohm and 100 fF behind a 1.5 pF pad, its
* dc block charged by the operating point; channels 0 and 7 get a 1 MHz calibration burst of 5 uA from
* 2 us after their word starts, while their bus gate is closed and 1.1 us before their step
.subckt cmut in source tcal=1
bcal 0 source i = (time > tcal && time < tcal + 3u) ?
+ 5u*sin(2*pi*1meg*(time - tcal))*0.5*(1 - cos(2*pi*1meg*(time - tcal)/3)) : 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p
.ends

xcmut0 in0 source0 cmut tcal=2.5u
vsense0 source0 in0 0
xcmut1 in1 source1 cmut
vsense1 source1 in1 0
xcmut2 in2 source2 cmut
vsense2 source2 in2 0
xcmut3 in3 source3 cmut
vsense3 source3 in3 0
xcmut4 in4 source4 cmut
vsense4 source4 in4 0
xcmut5 in5 source5 cmut
vsense5 source5 in5 0
xcmut6 in6 source6 cmut
vsense6 source6 in6 0
xcmut7 in7 source7 cmut tcal=9u
vsense7 source7 in7 0

xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 te0 te1 te2 te3 te4 te5 te6 te7
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 step0 step1 step2 step3 step4 step5 step6 step7 vddd vdda 0 ruftia_array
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

* cinj from the kit's model of the drawn size at this corner, since the extracted channel renames its devices
xcinj_model 0 0 cap_cmim w=1.77u l=1.78u

.control
set num_threads=1
save v(tbus) v(vdda) i(vdda) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vsense0) i(vsense7)
tran 1n 13.35u 0 1n

let cinj = @c.xcinj_model.c1[capacitance]
let cinj_ff = cinj*1e15
echo "cinj_ff = $&cinj_ff"

* every channel awake and its out gate closed, from reset until the first word takes effect
meas tran ia_all avg i(vdda) from=0.3u to=0.8u
let supply_all_ma = -ia_all*1e3
echo "supply_all_ma = $&supply_all_ma"
foreach j 0 1 2 3 4 5 6 7
  meas tran awake avg v(out$j) from=0.3u to=0.8u
  echo "awake_out_v_$j = $&awake"
end

* the word for channel k starts at 0.5 us + 6.5 us k/7: burst from 2 us, quiet from 5.5 us, step at 6.11 us
let omega = 2*pi*1e6
foreach k 0 7
  let start = 0.5e-6 + 6.5e-6*$k/7
  let t_before = start + 1.5e-6
  let t_cal = start + 2e-6
  let t_end = start + 5.5e-6
  let t_quiet = start + 5.9e-6
  let t_base = start + 5.91e-6
  let t_step = start + 6.11e-6
  let t_high = start + 6.21e-6
  let t_window = start + 6.31e-6

  * transimpedance from in to tbus at 1 MHz
  meas tran calbase avg v(tbus) from=$&t_before to=$&t_cal
  let bus_ac = v(tbus) - calbase
  let bus_cos = bus_ac*cos(omega*time)
  let bus_sin = bus_ac*sin(omega*time)
  let cal_cos = i(vsense$k)*cos(omega*time)
  let cal_sin = i(vsense$k)*sin(omega*time)
  meas tran bc integ bus_cos from=$&t_cal to=$&t_end
  meas tran bs integ bus_sin from=$&t_cal to=$&t_end
  meas tran cc integ cal_cos from=$&t_cal to=$&t_end
  meas tran cs integ cal_sin from=$&t_cal to=$&t_end
  let tz_bus = sqrt(bc^2 + bs^2)/sqrt(cc^2 + cs^2)

  * the selected channel alone awake
  meas tran rest avg v(out$k) from=$&t_end to=$&t_quiet
  meas tran ia_one avg i(vdda) from=$&t_end to=$&t_quiet

  * injected areas on tbus and on out, 200 ns against the 200 ns before the step
  meas tran base avg v(tbus) from=$&t_base to=$&t_step
  meas tran area integ v(tbus) from=$&t_step to=$&t_window
  meas tran out_base avg v(out$k) from=$&t_base to=$&t_step
  meas tran out_area integ v(out$k) from=$&t_step to=$&t_window
  * the step driver swings the bottom plate from vssa to vdda, so the step is vdda itself, as in
  * array_inject; a probe inside the channel is renamed by signoff for the array and found no node
  meas tran high avg v(vdda) from=$&t_high to=$&t_window
  let low = 0
  let expected = cinj*(high - low)*tz_bus
  let area_error_pct = 100*((base*200n - area)/expected - 1)
  let out_bus_ratio = (out_base*200n - out_area)/(base*200n - area)

  let tz_bus_kohm = tz_bus/1000
  let vstep_v = high - low
  let supply_one_ma = -ia_one*1e3
  echo "tz_bus_kohm_$k = $&tz_bus_kohm"
  echo "vstep_v_$k = $&vstep_v"
  echo "area_error_pct_$k = $&area_error_pct"
  echo "out_bus_ratio_$k = $&out_bus_ratio"
  echo "rest_v_$k = $&rest"
  echo "supply_one_ma_$k = $&supply_one_ma"
end

* every channel powered down and its out gate open: 1 to 7 in the word for channel 0, 0 in the word for 7
foreach j 0 1 2 3 4 5 6 7
  let from = 6.0e-6
  if $j = 0
    let from = 12.5e-6
  end
  let to = from + 0.4e-6
  meas tran down_max max v(out$j) from=$&from to=$&to
  meas tran down_min min v(out$j) from=$&from to=$&to
  let down_out_mv = 1e3*(abs(down_max) + abs(down_min) + abs(abs(down_max) - abs(down_min)))/2
  echo "down_out_mv_$j = $&down_out_mv"
end
.endc
.end
