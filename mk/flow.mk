.PHONY: lint flow

# verilator stops on any warning, and none is waived
lint:
	verilator --lint-only -Wall rtl/ruftia_ctrl.sv
	@mkdir -p build
	verilator --cc --build -Wall -j 2 --Mdir build/verilator rtl/ruftia_ctrl.sv

check: lint

flow:
	bash flow/run.sh build/flow
