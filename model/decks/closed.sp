ruftia model parameters: rest, transimpedance and noise of the closed channel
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

* the cmut's radiation resistance is noiseless, as in the noise bench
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

.control
set num_threads=1
op
echo "out_rest_v = $&v(out)"
echo "in_rest_v = $&v(in)"

ac dec 100 100k 1g
let tz = mag(v(out))
set wr_singlescale
wrdata tz.data tz

noise v(out) iin lin 1 5e6 5e6
let noise_pa = 1e12*inoise_spectrum
echo "noise_pa = $&noise_pa"

noise v(out) iin dec 50 10k 15meg
let out_noise_uv = 1e6*onoise_total
echo "out_noise_uv = $&out_noise_uv"
.endc
.end
