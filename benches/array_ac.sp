ruftia array crosstalk between channels and each channel's transimpedance
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/array_rest.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* every channel in normal mode
vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

* each element behind its pad, 200 kOhm returned through a dc block
iin0 0 in0 dc 0 ac 0
ccmut0 in0 0 100f
rcmut0 in0 cmut_dc0 200k
cblock0 cmut_dc0 0 100n
cpad0 in0 0 1.5p
iin1 0 in1 dc 0 ac 0
ccmut1 in1 0 100f
rcmut1 in1 cmut_dc1 200k
cblock1 cmut_dc1 0 100n
cpad1 in1 0 1.5p
iin2 0 in2 dc 0 ac 0
ccmut2 in2 0 100f
rcmut2 in2 cmut_dc2 200k
cblock2 cmut_dc2 0 100n
cpad2 in2 0 1.5p
iin3 0 in3 dc 0 ac 0
ccmut3 in3 0 100f
rcmut3 in3 cmut_dc3 200k
cblock3 cmut_dc3 0 100n
cpad3 in3 0 1.5p
iin4 0 in4 dc 0 ac 0
ccmut4 in4 0 100f
rcmut4 in4 cmut_dc4 200k
cblock4 cmut_dc4 0 100n
cpad4 in4 0 1.5p
iin5 0 in5 dc 0 ac 0
ccmut5 in5 0 100f
rcmut5 in5 cmut_dc5 200k
cblock5 cmut_dc5 0 100n
cpad5 in5 0 1.5p
iin6 0 in6 dc 0 ac 0
ccmut6 in6 0 100f
rcmut6 in6 cmut_dc6 200k
cblock6 cmut_dc6 0 100n
cpad6 in6 0 1.5p
iin7 0 in7 dc 0 ac 0
ccmut7 in7 0 100f
rcmut7 in7 cmut_dc7 200k
cblock7 cmut_dc7 0 100n
cpad7 in7 0 1.5p

xarray in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref
+ pd pd pd pd pd pd pd pd oe oe oe oe oe oe oe oe te te te te te te te te
+ inj inj inj inj inj inj inj inj step step step step step step step step vddd vdda 0 ruftia_array

* each out into its pad and the scanner's input, tbus into the tester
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

* one aggressor in the middle of the row, its neighbours' outs and the farthest out against its own
alter iin3 acmag = 1
ac lin 1 3e6 3e6
let own = mag(v(out3))
let xtalk_left_db = 20*log10(mag(v(out2))/own)
let xtalk_right_db = 20*log10(mag(v(out4))/own)
let xtalk_far_db = 20*log10(mag(v(out7))/own)
let xtalk_neighbour_db = max(xtalk_left_db, xtalk_right_db)
let xtalk_db = max(xtalk_neighbour_db, xtalk_far_db)
echo "xtalk_left_db = $&xtalk_left_db"
echo "xtalk_right_db = $&xtalk_right_db"
echo "xtalk_far_db = $&xtalk_far_db"
echo "xtalk_db = $&xtalk_db"

* seven aggressors in phase around one quiet channel, at an end and in the middle, the quiet out
* against its neighbour's at 3 MHz; the same two sweeps (1, 2 and 3 MHz, since ngspice gives one
* point for lin 2) give each channel's own out at 1 MHz, the quiet one's from the other sweep, as
* the others' share in a driven out is under 0.1 % by the in-phase row
foreach k 0 1 2 4 5 6 7
  alter iin$k acmag = 1
end
set in_phase = -1e3
set tz_min = 1e9
set tz_max = 0
foreach quiet 0 4
  alter iin$quiet acmag = 0
  ac lin 3 1e6 3e6
  let next = $quiet + 1
  set next = "$&next"
  let quiet_mag = mag(v(out$quiet))
  let next_mag = mag(v(out$next))
  let quiet_db = 20*log10(quiet_mag[2]/next_mag[2])
  if $quiet = 0
    echo "in_phase_end_db = $&quiet_db"
    set own = ( 1 2 3 4 5 6 7 )
  else
    echo "in_phase_middle_db = $&quiet_db"
    set own = ( 0 )
  end
  let in_phase = max($in_phase, quiet_db)
  set in_phase = "$&in_phase"
  foreach k $own
    let own_mag = mag(v(out$k))
    let tz_kohm = own_mag[0]/1000
    echo "tz{$k}_kohm = $&tz_kohm"
    let tz_min = min($tz_min, tz_kohm)
    let tz_max = max($tz_max, tz_kohm)
    set tz_min = "$&tz_min"
    set tz_max = "$&tz_max"
  end
  alter iin$quiet acmag = 1
end
echo "in_phase_db = $in_phase"
echo "tz_min_kohm = $tz_min"
echo "tz_max_kohm = $tz_max"
.endc
.end
