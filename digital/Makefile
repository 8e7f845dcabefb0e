# peakvolt digital control -- entry points (run as: make -C digital <target>)
#   make test    everything: RTL unit tests, gate-level tests, d_cosim port-order
#                check, ngspice co-simulation benches, static timing, and the planted
#                faults (tests/faults/digital_*.patch, each applied to a copy of the
#                repository under build/faults/, never to these sources).
#                Last line: "N passed, N failed"; exit 1 on failure.
#   make synth   Yosys -> sky130_fd_sc_hd netlists in build/, reports/synth.txt
#   make cosim   vlnggen shared objects for d_cosim in build/
#   make glspice the committed gate-level view pv_ctrl_gl.spice (kit standard cells by reference)
#   make clean   remove build/
# Build output goes to build/ (git-ignored). PDK files are referenced by
# $(PDK_ROOT) at run time, never copied into the repository.
MAKEFLAGS += --no-print-directory
export PDK_ROOT ?= /opt/pdk
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
RTL     := serial_reg.v clk_gate.v pv_icg.v reg_loop.v pv_ctrl.v

.PHONY: test synth cosim glspice clean

# a build step that fails stops the suite: make exits non-zero naming the step and its log
# (the tests would otherwise run on a stale or missing netlist or shared object)
test:
	@mkdir -p build
	@$(MAKE) synth > build/prep_synth.log 2>&1 || { echo "make test: step 'synth' (Yosys, synth.tcl) failed, see digital/build/prep_synth.log:"; tail -n 20 build/prep_synth.log; exit 1; }
	@$(MAKE) cosim > build/prep_cosim.log 2>&1 || { echo "make test: step 'cosim' (vlnggen shared objects) failed, see digital/build/prep_cosim.log:"; tail -n 20 build/prep_cosim.log; exit 1; }
	@tclsh tests/run_tests.tcl

synth: build/synth.stamp
build/synth.stamp: synth.tcl $(RTL)
	@mkdir -p build reports
	@rm -f $@
	yosys -q -c synth.tcl > build/synth.log 2>&1 || { echo "synth: yosys -c synth.tcl failed, see digital/build/synth.log:"; tail -n 20 build/synth.log; exit 1; }
	@touch $@

# the gate-level view: a committed file, rewritten from the synthesis (tests: up to date, and it
# passes the RTL's Icarus test when read back)
glspice: pv_ctrl_gl.spice
pv_ctrl_gl.spice: build/synth.stamp gl2spice.tcl
	tclsh gl2spice.tcl build/pv_ctrl_gl.json pv_ctrl $@

cosim: build/cosim/serial_reg.so build/pv_ctrl/pv_ctrl.so

# $(call vlnggen,dir,extra verilator args,sources): copy sources into the
# build folder, drop stale headers/objects, build <first source>.so there
define vlnggen
	@mkdir -p $(1)
	rm -rf $(1)/*_obj_dir $(1)/inputs.h $(1)/*.so
	cp $(3) $(1)/
	cd $(1) && ngspice -b $(VLNGGEN) -- --build-jobs 2 $(2) $(notdir $(3)) > vlnggen.log 2>&1 || { echo "vlnggen failed: $(1)/vlnggen.log"; tail -n 20 vlnggen.log; exit 1; }
	@test -f $@ || { echo "vlnggen failed: $(1)/vlnggen.log"; exit 1; }
endef

build/cosim/serial_reg.so: serial_reg.v
	$(call vlnggen,build/cosim,,serial_reg.v)
build/pv_ctrl/pv_ctrl.so: $(RTL)
	$(call vlnggen,build/pv_ctrl,--top-module pv_ctrl,pv_ctrl.v serial_reg.v clk_gate.v pv_icg.v reg_loop.v)

clean:
	rm -rf build
