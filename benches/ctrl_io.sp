* The edges reach the pins about 1.1 ns after the times that the tester prints, which is
* the d_cosim delay and the buffer. Icarus runs once in a process, so a deck instantiates
* one of these subcircuits. signoff fills in $ROOT, so a run by hand needs a copy with the
* project's path in its place. make cosim builds the testers.

.include sg13g2_stdcell.spice

.subckt ctrl_io_typ pd oe te inj step vddd vss
atester null [tpd toe tte tinj tstep] ctrl_io_tester_typ
.model ctrl_io_tester_typ d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/tester_typ.vvp"]
xdrive tpd toe tte tinj tstep pd oe te inj step vddd vss ctrl_io_drive
.ends

.subckt ctrl_io_testmode pd oe te inj step vddd vss
atester null [tpd toe tte tinj tstep] ctrl_io_tester_testmode
.model ctrl_io_tester_testmode d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/tester_testmode.vvp"]
xdrive tpd toe tte tinj tstep pd oe te inj step vddd vss ctrl_io_drive
.ends

* output drivers
.subckt ctrl_io_drive tpd toe tte tinj tstep pd oe te inj step vddd vss
abridge [tpd toe tte tinj tstep] [apd aoe ate ainj astep] ctrl_io_bridge
.model ctrl_io_bridge dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
xpd pd apd vddd vss sg13g2_buf_2
xoe oe aoe vddd vss sg13g2_buf_2
xte te ate vddd vss sg13g2_buf_2
xinj inj ainj vddd vss sg13g2_buf_2
xstep step astep vddd vss sg13g2_buf_2
.ends
