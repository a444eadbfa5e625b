ruftia model parameters: injector capacitance and plate swing, then power-down
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/spice/ruftia.spice
.option method=gear

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* injector connected from the start, the step rises at 200 ns and pd at 500 ns, both through kit buffers;
* out with pd asserted settles on the follower's leakage into the load within about 1.5 us
vstepsrc step_src 0 pwl(0 0 200n 0 201n {vddd})
xbufstep step step_src vddd 0 sg13g2_buf_2
vpdsrc pd_src 0 pwl(0 0 500n 0 501n {vddd})
xbufpd pd pd_src vddd 0 sg13g2_buf_2
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 {vddd}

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

* cinj from the kit's model of the drawn size at this corner, since the extracted channel renames its devices
xcinj_model 0 0 cap_cmim w=1.77u l=1.78u

.control
set num_threads=1
save out v(xdut.xchannel.xinject.bot)
tran 0.5n 2u 0 2n

* the kit's model of the drawn capacitor at this corner
let cinj_ff = 1e15*@c.xcinj_model.c1[capacitance]
meas tran low avg v(xdut.xchannel.xinject.bot) from=100n to=200n
meas tran high avg v(xdut.xchannel.xinject.bot) from=300n to=400n
meas tran out_down_v avg v(out) from=1.9u to=2u
let vstep_v = high - low
echo "cinj_ff = $&cinj_ff"
echo "vstep_v = $&vstep_v"
echo "out_down_v = $&out_down_v"
.endc
.end
