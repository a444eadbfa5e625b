ruftia supply current in power-down, bias on, after a supply ramp: the mismatch row's short run
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* as in startup: 1e12 ohm from every node to ground for the follower's isolated well in the ramp
.option rshunt=1e12

* supplies and reference ramp together over 1 us; power-down from 4 us, as the controller sets it
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
iref vdda iref dc 10u pwl(0 10u 1u 10u)
rref vdda iref 10meg
vpdsrc pd_src 0 pwl(0 0 4u 0 4.001u {vddd})
voesrc oe_src 0 pwl(0 {vddd} 4u {vddd} 4.001u 0)
xbufpd pd pd_src vddd 0 sg13g2_buf_1
xbufoe oe oe_src vddd 0 sg13g2_buf_1
vte te 0 0
vinj inj 0 0
vstep step 0 0

* the element and its dc block, which tracks a buffered copy of in until 3 us as in startup
iin 0 in dc 0
ccmut in 0 100f
rcmut in cmut_dc 200k
cblock cmut_dc 0 100n
cpad in 0 1.5p
eprecharge precharge 0 in 0 1
sprecharge precharge cmut_dc hold 0 precharge_switch
vhold hold 0 pwl(0 1 3u 1 3.01u 0)
.model precharge_switch sw vt=0.5 ron=0.1 roff=1e12

xdut in out tbus iref pd oe te inj step vddd vdda 0 ruftia
rload out 0 10k
cload out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

.control
set num_threads=1
save i(vdda)
* 3 us after power-down, where startup reads the same current 3 us after its power-down
tran 2n 8u 0 10n uic
meas tran ia_down avg i(vdda) from=7u to=8u
let down_supply_ua = -ia_down*1e6
echo "down_supply_ua = $&down_supply_ua"
.endc
.end
