ruftia model parameters: output swing of the follower under a large input current
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/spice/ruftia.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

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
save out
* three times the input that takes out by 1 V either way
dc iin -30u 30u 0.25u
let out_low_v = vecmin(v(out))
let out_high_v = vecmax(v(out))
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
