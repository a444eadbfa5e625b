ruftia array noise common to two channels at 5 MHz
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

* each element behind its pad, its radiation resistance noiseless as in the single channel's noise bench
iin0 0 in0 dc 0 ac 0
ccmut0 in0 0 100f
rcmut0 in0 cmut_dc0 200k noisy=0
cblock0 cmut_dc0 0 100n
cpad0 in0 0 1.5p
iin1 0 in1 dc 0 ac 0
ccmut1 in1 0 100f
rcmut1 in1 cmut_dc1 200k noisy=0
cblock1 cmut_dc1 0 100n
cpad1 in1 0 1.5p
iin2 0 in2 dc 0 ac 0
ccmut2 in2 0 100f
rcmut2 in2 cmut_dc2 200k noisy=0
cblock2 cmut_dc2 0 100n
cpad2 in2 0 1.5p
iin3 0 in3 dc 0 ac 0
ccmut3 in3 0 100f
rcmut3 in3 cmut_dc3 200k noisy=0
cblock3 cmut_dc3 0 100n
cpad3 in3 0 1.5p
iin4 0 in4 dc 0 ac 0
ccmut4 in4 0 100f
rcmut4 in4 cmut_dc4 200k noisy=0
cblock4 cmut_dc4 0 100n
cpad4 in4 0 1.5p
iin5 0 in5 dc 0 ac 0
ccmut5 in5 0 100f
rcmut5 in5 cmut_dc5 200k noisy=0
cblock5 cmut_dc5 0 100n
cpad5 in5 0 1.5p
iin6 0 in6 dc 0 ac 0
ccmut6 in6 0 100f
rcmut6 in6 cmut_dc6 200k noisy=0
cblock6 cmut_dc6 0 100n
cpad6 in6 0 1.5p
iin7 0 in7 dc 0 ac 0
ccmut7 in7 0 100f
rcmut7 in7 cmut_dc7 200k noisy=0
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

* output noise of each channel alone and of the difference of two, for neighbours and for the ends
set rho_worst = 0
foreach a 3 0
  set b = 4
  set name = neighbour
  if $a = 0
    set b = 7
    set name = end
  end
  noise v(out$a) iin$a lin 1 5e6 5e6
  let sa = onoise_spectrum^2
  set sa = "$&sa"
  noise v(out$b) iin$b lin 1 5e6 5e6
  let sb = onoise_spectrum^2
  set sb = "$&sb"
  noise v(out$a,out$b) iin$a lin 1 5e6 5e6
  let sdiff = onoise_spectrum^2
  let rho_pct = 100*($sa + $sb - sdiff)/(2*sqrt($sa*$sb))
  let out_a_nv = 1e9*sqrt($sa)
  let out_b_nv = 1e9*sqrt($sb)
  echo "out{$a}_noise_nv = $&out_a_nv"
  echo "out{$b}_noise_nv = $&out_b_nv"
  echo "rho_{$name}_pct = $&rho_pct"
  if abs(rho_pct) > abs($rho_worst)
    set rho_worst = "$&rho_pct"
  end
end
* the pair with the larger share of either sign
echo "rho_pct = $rho_worst"
.endc
.end
