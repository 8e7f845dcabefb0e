# peakvolt top-level entry points
#   make         main job: set-up, hand analysis, pump netlist, benches at typical, spec table
#                (the pump-powered driver bench, 15-35 min a corner, runs in make full only)
#   make test    set-up, then every test (harness unit tests, digital, short-form benches)
#   make short   benches at typical and the extreme corners (CI form)
#   make full    benches at all 15 corners (sign-off form)
#   make setup   install what is missing on a fresh machine (Debian)
export PDK_ROOT ?= /opt/pdk
TCLSH ?= tclsh

.PHONY: all setup analysis netlist cosim typ short full test clean
all: setup analysis netlist typ

setup:
	@sh tools/setup.sh

analysis:
	$(TCLSH) analysis/hand_analysis.tcl

netlist: pump/pump_core.spice
pump/pump_core.spice: pump/params.tcl pump/gen_pump.tcl
	$(TCLSH) pump/gen_pump.tcl

# the control logic as a shared object for d_cosim (Verilator), used by the hvgen benches
cosim:
	$(MAKE) -C digital cosim

typ: cosim
	$(TCLSH) tools/run.tcl -form typ -skip drv_pump

short: cosim
	$(TCLSH) tools/run.tcl -form short

full: cosim
	$(TCLSH) tools/run.tcl -form full

test: setup
	$(TCLSH) tests/run_tests.tcl

clean:
	rm -rf build digital/build
