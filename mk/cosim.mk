TESTERS := tester_typ tester_testmode
COSIM := $(TESTERS:%=build/cosim/%.vvp)

.PHONY: cosim

cosim: $(COSIM)

build/cosim/%.vvp: benches/%.sv rtl/ruftia_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s $* -o $@ $^
