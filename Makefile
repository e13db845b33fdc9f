# Flomant build and checks

PYTHON ?= python3
RTL := rtl/flomant_clkgate.sv rtl/flomant_ctrl.sv rtl/flomant_cosim.sv
COSIM := build/cosim/flomant_cosim.so

.PHONY: all cosim ctrl test sim layout plot plots crossings mismatch top short check clean

all: cosim

# Verilate the controller for d_cosim
# vlnggen names its library after the first .v file; with .sv sources it
# writes a bare ".so", which is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	# benches/controller.inc bridges the ports in this order
	grep -o 'out_[a-z]*' build/cosim/_obj_dir/outputs.h | tr '\n' ' ' | grep -qx 'out_res out_ctl ' || { echo 'cosim: output port order is not out_res, out_ctl'; cat build/cosim/_obj_dir/outputs.h; exit 1; }
	mv build/cosim/.so $@

# Kit cells that carry the controller's enables and the clock in the benches
DRIVE := build/kit/drive.spice
$(DRIVE): flomant/cell_netlist.py
	$(PYTHON) -m flomant.cell_netlist --cells "sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_4" $@

cosim: $(COSIM) $(DRIVE)

# Route the controller and write it as kit-cell transistors for the pd bench
CTRL_PORTS := clk rst_n start cal cmp pd vcm_chg rst_int az_en az_last ct_var conv conv_n \
	c1_hold c1_idle pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c \
	exp_out mant_out done busy ovf unf
CTRL_FLOW := build/ctrl/flow
CTRL_SPICE := build/ctrl/flomant_ctrl.spice

$(CTRL_SPICE): rtl/flomant_clkgate.sv rtl/flomant_ctrl.sv flow/config.mk flow/flomant_ctrl.sdc \
		flow/post_cts.tcl flow/logic_flow.py flomant/cell_netlist.py
	rm -rf build/ctrl && mkdir -p $(CTRL_FLOW)
	SIGNOFF_DIR=$(CTRL_FLOW) $(PYTHON) flow/logic_flow.py > $(CTRL_FLOW)/logic_flow.out 2>&1 || { tail -n 40 $(CTRL_FLOW)/logic_flow.out; exit 1; }
	$(PYTHON) -m flomant.cell_netlist $(CTRL_FLOW)/flomant_ctrl_cells.v $@ --ports "$(CTRL_PORTS)" \
		--spef $(CTRL_FLOW)/results/sky130hd/flomant_ctrl/base/6_final.spef

ctrl: $(CTRL_SPICE)

# Draw the integrator core with Magic in batch
# Magic ends with status 0 even when the script fails, so the GDS is removed first and
# looked for afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout:
	mkdir -p build/layout
	rm -f build/layout/integrator.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	test -s build/layout/integrator.gds || { cat build/layout/magic.log; exit 1; }
	@tail -n 1 build/layout/magic.log

# Plot the drawn core for the documents
plot: layout
	$(PYTHON_EXE) layout/render.py build/layout/integrator.gds doc/integrator.png

# Draw the datasheet plots into doc/ from a whole signoff run
RUNS ?= build/signoff/flomant
plots:
	$(PYTHON) -m flomant.plots $(RUNS) --doc doc

test:
	$(PYTHON) -m pytest -q tests

# Convert Cs and 1.5 pF at the typical corner, beside the model's blocks, and show the words
SIMRUN := build/signoff/flomant.sim.conv_1p5/spec/conv_1p5/tt
sim: cosim
	@status=0; signoff sim signoff/flomant.toml conv_1p5 --corner tt || status=$$?; \
	grep -E '^(n_cal|m_cal|n|m|clocks|code_error_lsb|error_pct|model_n|model_m|m_delta) = ' $(SIMRUN)/command.log || status=1; \
	exit $$status

# Each block's shortest bench at the crossings of the supply, temperature and
# R and C ranges (benches/crossings.toml), outside CI
CROSSING_BENCHES := switch_ron nonoverlap_check ota_loop preamp_loop comp_offset core_charge sample_charge clock_charge startup wake pd trip
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc
crossings: cosim ctrl layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings

# The 1.5 pF conversion under five fixed mismatch seeds at tt, the 0.3 pF one at
# tt and ss_cold, and the per-clock charge under 30 seeds at every corner, outside CI
mismatch: cosim layout
	signoff sim benches/mismatch.toml conv_1p5 conv_0p3 --corner tt --samples 5 --out build/mismatch
	signoff sim benches/mismatch.toml conv_0p3 --corner ss_cold --samples 5 --out build/mismatch_ss_cold
	signoff sim benches/mismatch.toml clock_charge --corner tt,ss_cold,ff_hot --samples 30 --out build/mismatch_charge

# The 8 pF conversion with its CAL conversion and the model's word at ss_cold and
# ff_hot (benches/top.toml), outside CI
top: cosim layout
	signoff sim benches/top.toml conv_8p0 --corner ss_cold,ff_hot --out build/top

# The shorted-electrode case of the design review at tt (benches/electrode.toml),
# outside CI: its sensor conversion runs 520 clocks to the OVF stop
short: cosim layout
	signoff sim benches/electrode.toml cal_short sensor_short --corner tt --out build/short

# The drawn core starts first, beside the controller's flow and the tests, and
# runs beside the main configuration. The command benches' ngspice runs take
# slots, one a core (benches/simulation.py), from one folder, which the planted
# faults' copies share too. comp_offset's mismatch samples take slots as well, so
# the workers mostly wait for slots, and twelve of them let the planted faults,
# which share the workers, run at once. The drawn core's log is printed when the
# main run ends.
SLOT_DIR := $(CURDIR)/build/slots
check: export FLOMANT_SIM_SLOT_DIR := $(SLOT_DIR)
check: cosim layout
	mkdir -p build $(SLOT_DIR)
	signoff run signoff/integrator.toml -j 1 > build/check_integrator.log 2>&1 & drawn=$$!; \
	status=0; \
	$(MAKE) ctrl test || status=1; \
	if [ $$status -eq 0 ]; then signoff run signoff/flomant.toml -j 12 || status=1; fi; \
	wait $$drawn || status=1; \
	cat build/check_integrator.log; \
	exit $$status

clean:
	rm -rf build
