ruftia input-referred current noise at 5 MHz
.include $ROOT/spice/ruftia_channel.spice
.include $ROOT/spice/ruftia.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
rref vdda iref 10meg

vpd pd 0 0
voe oe 0 {vddd}
vte te 0 0
vinj inj 0 0
vstep step 0 0

* the cmut's radiation resistance is left noiseless, as the specification counts only the amplifier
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

* one rf segment alone, against a plain resistor that makes exactly 4kT/R at the same temperature
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=0.5u l=48.5u m=1 b=0
iplain 0 rplain dc 1u ac 1
rplain rplain 0 25k

.control
set num_threads=1
op
let rseg = v(rtest)/1e-6
set rseg = "$&rseg"

noise v(out) iin lin 1 5e6 5e6
let in_5meg_pa = 1e12*inoise_spectrum
let out_5meg_nv = 1e9*onoise_spectrum
echo "in_5meg_pa = $&in_5meg_pa"
echo "out_5meg_nv = $&out_5meg_nv"
set in_5meg_pa = "$&in_5meg_pa"

* spectrum for the datasheet
noise v(out) iin dec 20 100k 100meg
setplot previous
set wr_singlescale
wrdata noise.data inoise_spectrum onoise_spectrum

noise v(rtest) itest lin 1 5e6 5e6
let segment = onoise_spectrum^2/$rseg
set segment = "$&segment"
noise v(rplain) iplain lin 1 5e6 5e6
let ratio = $segment/(onoise_spectrum^2/25e3)
let rseg_kohm = $rseg/1000
echo "rseg_kohm = $&rseg_kohm"
echo "rseg_noise_ratio = $&ratio"

* the floor of the feedback resistor, rf from the transimpedance at 1 mhz and 4kt from the
* plain resistor above, so that the corner's own temperature counts
let fourkt = onoise_spectrum^2/25e3
set fourkt = "$&fourkt"
ac lin 1 1e6 1e6
let rtz_kohm = mag(v(out))/1000
let floor_pa = 1e12*sqrt($fourkt/(1000*rtz_kohm))
let noise_ratio = $in_5meg_pa/floor_pa
echo "rtz_kohm = $&rtz_kohm"
echo "floor_pa = $&floor_pa"
echo "noise_ratio = $&noise_ratio"
.endc
.end
