ruftia supply rejection, vdda to out
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ripple on vdda only, the reference current comes from the tester
vdda vdda 0 {vdd} ac 1
vddd vddd 0 {vddd}
vref_rail ref_rail 0 {vdd}
iref_tester ref_rail iref 10u
rref ref_rail iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

iin 0 in dc 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save v(out)
op
ac dec 50 100k 15meg
let gain = mag(v(out))
meas ac g100k find gain at=100e3
meas ac g1meg find gain at=1e6
meas ac g5meg find gain at=5e6
meas ac g15meg find gain at=15e6
meas ac gmax max gain
* the sweep has no point at 5 MHz, so the worst point up to it includes the value found there
meas ac gmax5 max gain from=100e3 to=5e6
let gup5 = gmax5
if g5meg > gmax5
  let gup5 = g5meg
end
let psrr_100k_db = -20*log10(g100k)
let psrr_1meg_db = -20*log10(g1meg)
let psrr_5meg_db = -20*log10(g5meg)
let psrr_15meg_db = -20*log10(g15meg)
let psrr_worst_db = -20*log10(gmax)
let psrr_to5meg_db = -20*log10(gup5)
set wr_singlescale
wrdata psrr.data gain
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
echo "psrr_5meg_db = $&psrr_5meg_db"
echo "psrr_15meg_db = $&psrr_15meg_db"
echo "psrr_worst_db = $&psrr_worst_db"
echo "psrr_to5meg_db = $&psrr_to5meg_db"
.endc
.end
