ruftia model parameters: channel loop broken between fo and fb
.include @HEADER@
.include @NETLIST@
.include @STDCELL@

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* powered up, out gate closed, bus and injector idle
vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

iin 0 in dc 0 ac 1
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p

xbias iref vb_p vb_pc vb_n vdda 0 ruftia_bias
xchannel in out tbus fo fb vb_p vb_pc vb_n pd oe te inj step vddd vdda 0 ruftia_channel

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
