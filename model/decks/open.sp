ruftia model parameters: core loop broken between fo and fb
.include @HEADER@
.include @NETLIST@
.include @STDCELL@

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* shifter output levels: powered up, out gate closed, bus and injector idle
vpd pd_h 0 0
vpdb pd_hb 0 {vdd}
voe oe_h 0 {vdd}
voeb oe_hb 0 0
vte te_h 0 0
vteb te_hb 0 {vdd}
vinj inj_h 0 0
vinjb inj_hb 0 {vdd}
vstep step_h 0 0

iin 0 in dc 0 ac 1
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

xbias iref vb_p vb_pc vb_n vdda 0 ruftia_bias
xfilter vb_p vb_pc vb_n local_p local_pc local_n vdda 0 ruftia_filter
xcore in fo fb local_p local_pc local_n pd_h pd_hb vdda 0 ruftia_core
xinject in inj_h inj_hb step_h vdda 0 ruftia_inject
xoutsw fo out tbus oe_h oe_hb te_h te_hb vdda 0 ruftia_outsw

* fb follows fo at dc through 1 GH and sits on 1 F, so it is held at ac ground with no amplifier in the loop;
* vhold reads the current that the network delivers into fb
lbreak fo fb 1g
chold fb held 1
vhold held 0 0

rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save in fo fb vhold#branch
op
let offset_mv = 1000*(v(fo) - v(in))
echo "fo_offset_mv = $&offset_mv"

* gain in to fo, transfer admittance in to fb, admittance at in
ac dec 100 10k 3g
let gain = -v(fo)/v(in)
let transfer = i(vhold)/v(in)
let admittance = 1/v(in)
set wr_singlescale
wrdata open.data gain transfer admittance
.endc
.end
