ruftia_outsw bench: on-resistance over the swing and capacitance on fo

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
voe oe 0 {vdd}
voeb oe_b 0 0
vte te 0 {vdd}
vteb te_b 0 0

* output gate into its real load
vfo fo 0 0.85
xout fo out tbus oe oe_b te te_b vdda 0 ruftia_outsw
rout out 0 10k
cout out 0 2p
rbus tbus 0 1meg
cbus tbus 0 5p

* bus gate with a known current
xbus fo out_open tbus_sink oe oe_b te te_b vdda 0 ruftia_outsw
ibus tbus_sink 0 20u

* fo with both gates on and nothing beyond the cell
vfo_ac fo_ac 0 dc 0.85 ac 1
xcap fo_ac out_ac tbus_ac oe oe_b te te_b vdda 0 ruftia_outsw

.control
set num_threads=1
save fo out tbus_sink xbus.mid fo_ac vfo_ac#branch

dc vfo 0.35 1.35 0.5
let ron = (v(fo) - v(out)) / (v(out) / 10k)
let ron_out_0p35_ohm = ron[0]
let ron_out_0p85_ohm = ron[1]
let ron_out_1p35_ohm = ron[2]
let ron_out_max_ohm = vecmax(ron)
let ron_bus = (v(xbus.mid) - v(tbus_sink)) / 20u
let ron_bus_max_ohm = vecmax(ron_bus)
let rbus_path_max_ohm = vecmax((v(fo) - v(tbus_sink)) / 20u)
print ron_out_0p35_ohm ron_out_0p85_ohm ron_out_1p35_ohm ron_out_max_ohm
print ron_bus_max_ohm rbus_path_max_ohm

ac lin 1 1meg 1meg
let c_fo_ff = -imag(i(vfo_ac)) / (2 * pi * 1e6) * 1e15
print c_fo_ff
.endc

.end
