ruftia recovery from a 100 uA pulse of either polarity
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

* 100 uA for 100 ns with 3 ns edges, into in at 2 us and out of it at 4 us
iin 0 in dc 0 pwl(0 0 2u 0 2.003u 100u 2.103u 100u 2.106u 0 4u 0 4.003u -100u 4.103u -100u 4.106u 0)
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
save v(out) v(in)
tran 0.5n 6u 0 1n

* each pulse against the rest level just before it, out of the band for the last time before the next
meas tran rest_positive avg v(out) from=1.5u to=2u
meas tran rest_negative avg v(out) from=3.5u to=4u
meas tran in_high max v(in) from=2u to=4u
meas tran in_low min v(in) from=4u to=6u
let deviation_positive = abs(v(out) - rest_positive)
let deviation_negative = abs(v(out) - rest_negative)
meas tran left_positive when deviation_positive=0.01 fall=last from=2.106u to=3.9u
meas tran left_negative when deviation_negative=0.01 fall=last from=4.106u to=5.9u
meas tran end_positive find deviation_positive at=3.9u
meas tran end_negative find deviation_negative at=5.9u

* a channel still outside the band at the end of its window reads the whole window
let recovery_positive_ns = (left_positive - 2.106u)*1e9
let recovery_negative_ns = (left_negative - 4.106u)*1e9
if end_positive ge 0.01
  let recovery_positive_ns = 1794
end
if end_negative ge 0.01
  let recovery_negative_ns = 1794
end
let recovery_ns = recovery_positive_ns
if recovery_negative_ns gt recovery_ns
  let recovery_ns = recovery_negative_ns
end

set wr_singlescale
wrdata overload.data v(out) v(in)
echo "out_rest_v = $&rest_positive"
echo "in_high_v = $&in_high"
echo "in_low_v = $&in_low"
echo "recovery_positive_ns = $&recovery_positive_ns"
echo "recovery_negative_ns = $&recovery_negative_ns"
echo "recovery_ns = $&recovery_ns"
.endc
.end
