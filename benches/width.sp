ruftia input device width against input-referred current noise at 5 MHz
.param w1=420u ng1=28

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

iin 0 in dc 0 ac 1
ccmut in 0 100f
rcmut in cmut_dc 200k noisy=0
cblock cmut_dc 0 100n
cpad in 0 1.5p

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

* the four rf segments alone, for 4kT/Rf
itest 0 rtest dc 1u
xrtest rtest 0 0 ruftia_feedback

.control
set num_threads=1
foreach fingers 4 6 8 12 16 20 24 28 34 40 48 56 68 80
  let width = $fingers*15e-6
  alterparam w1 = $&width
  alterparam ng1 = $fingers
  reset
  op
  let rfb = v(rtest)/1e-6
  let id1 = @n.xdut.xchannel.xcore.xamp.xm1.nsg13_hv_nmos[ids]
  let cgg = @n.xdut.xchannel.xcore.xamp.xm1.nsg13_hv_nmos[cgg]
  let gm = @n.xdut.xchannel.xcore.xamp.xm1.nsg13_hv_nmos[gm]
  set point = "fingers=$fingers id_ma=$&id1 cgg_ff=$&cgg gm_ms=$&gm rf_ohm=$&rfb"
  noise v(out) iin lin 1 5e6 5e6
  let in_pa = inoise_spectrum*1e12
  echo "point $point in_pa=$&in_pa"
  destroy all
end
.endc
.end
