ruftia transimpedance, cmut source, 2 pF || 10 kOhm load
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

* normal mode
vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

* cmut behind its pad, 200 kOhm returned through a dc block
iin 0 in dc 0 ac 1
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
save v(in) v(out) v(xdut.fo)
op
let offset = 1000*(v(xdut.fo) - v(in))
echo "fo_offset_mv = $&offset"
ac dec 100 100k 1g
let tz = mag(v(out))
meas ac tz1 find tz at=1e6
let tzn = tz/tz1
meas ac bw when tzn=0.70795 fall=1 from=1e6
meas ac tzmax max tz from=1e6 to=1e9
let tz_1meg_kohm = tz1/1000
let bw_mhz = bw/1e6
let ratio = tzmax/tz1
if ratio < 1
  let ratio = 1
end
let peaking_db = 20*log10(ratio)
set wr_singlescale
wrdata tz.data tz
echo "tz_1meg_kohm = $&tz_1meg_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
