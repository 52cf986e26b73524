CONFIG := signoff/nonslew.toml
PYTHON ?= python3
CORNER ?= typical
SIM := build/signoff/nonslew.sim

.PHONY: all rtl logic flow gds plots pytest signoff test sim crossings clocked attribution clean

# MAIN JOB
all: build/plots/function_$(CORNER).png

build/plots/function_$(CORNER).png: rtl gds
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0
	$(PYTHON) -m nonslew.plot function $(SIM).function/spec/function/$(CORNER)/function.txt $@ \
		--title "function bench, extracted blocks, $(CORNER)"

# DATASHEET PLOTS
# Each plot in doc/plots comes from a fresh run at the corners that its name
# gives. Run without -j, because each corner set already runs on two cores.
CORNERS := typical slow fast
PLOTS := doc/plots/function_typical.png doc/plots/loop_gain_typical.png doc/plots/core_layout.png \
	doc/plots/settle_corners.png doc/plots/psrr_corners.png doc/plots/hold_edge_typical.png \
	doc/plots/spectrum_typical.png doc/plots/bias_layout.png doc/plots/testmux_layout.png \
	doc/plots/supply_step_corners.png doc/plots/ip_layout.png

plots: $(PLOTS)

doc/plots/function_typical.png: rtl gds
	$(MAKE) CORNER=typical build/plots/function_typical.png
	cp build/plots/function_typical.png $@

doc/plots/loop_gain_typical.png: rtl gds
	signoff sim $(CONFIG) stability --corner typical --samples 0
	$(PYTHON) -m nonslew.plot loop $(SIM).stability/spec/stability/typical $@ \
		--title "loop gain at VIN 0.3 V, extracted blocks, typical"

doc/plots/core_layout.png: gds
	$(PYTHON) layout/plot.py build/gds/nonslew_core.gds $@ --title "nonslew_core as drawn"

doc/plots/ip_layout.png: gds
	$(PYTHON) layout/plot.py build/gds/nonslew.gds $@ --title "nonslew, the macro as drawn"

doc/plots/bias_layout.png: gds
	$(PYTHON) layout/plot.py build/gds/nonslew_bias.gds $@ --title "nonslew_bias as drawn"

doc/plots/testmux_layout.png: gds
	$(PYTHON) layout/plot.py build/gds/nonslew_testmux.gds $@ --title "nonslew_testmux as drawn"

doc/plots/settle_corners.png: rtl gds
	signoff sim $(CONFIG) settle --corner typical,slow,fast -j 2 --samples 0
	$(PYTHON) -m nonslew.plot settle $(addprefix $(SIM).settle/spec/settle/,$(CORNERS)) $@ \
		--title "settling after the ADC's kick, extracted blocks"

doc/plots/psrr_corners.png: rtl gds
	signoff sim $(CONFIG) psrr_sweep --corner typical,slow,fast -j 2 --samples 0
	$(PYTHON) -m nonslew.plot psrr $(addprefix $(SIM).psrr_sweep/spec/psrr_sweep/,$(CORNERS)) \
		$@ --title "PSRR from VDD to VOUT in through mode, extracted blocks"

doc/plots/supply_step_corners.png: rtl gds
	signoff sim $(CONFIG) supply_step --corner typical,slow,fast -j 2 --samples 0
	$(PYTHON) -m nonslew.plot supply_step \
		$(addprefix $(SIM).supply_step/spec/supply_step/,$(CORNERS)) $@ \
		--title "held-sample change after a 20 mV step of VDD, extracted blocks"

doc/plots/hold_edge_typical.png: rtl gds
	signoff sim $(CONFIG) aperture --corner typical --samples 0
	$(PYTHON) -m nonslew.plot aperture $(SIM).aperture/spec/aperture/typical/aperture.txt $@ \
		--title "channel step at the hold edge, extracted blocks, typical"

doc/plots/spectrum_typical.png: rtl gds
	signoff sim $(CONFIG) model --corner typical --samples 0
	$(PYTHON) -m nonslew.plot spectrum $(SIM).model/spec/model/typical $@ \
		--title "held-sample spectrum, 0.4 Vpp at 1953 Hz, extracted blocks, typical"

# LAYOUTS
# The analog blocks are always redrawn, because a planted layout fault patches
# a script in a copy. The controller comes from the flow's result, which is
# rerun only when its inputs change.
gds: build/gds/nonslew_ctrl.gds build/spice/nonslew_ctrl.sp
	$(PYTHON) layout/nonslew_core.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/testmux.py
	$(PYTHON) layout/nonslew.py
	mkdir -p build/lef
	$(PYTHON) layout/lef.py build/gds/nonslew.gds nonslew build/lef/nonslew.lef --cover

# CONTROLLER
rtl: build/rtl/nonslew_ctrl.vvp

build/rtl/nonslew_ctrl.vvp: rtl/nonslew_ctrl.sv rtl/nonslew_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# CONTROLLER BENCH
# self-checking, and counts unknown outputs from the reset on
logic: build/tb/nonslew_ctrl_tb
	vvp -n $<

build/tb/nonslew_ctrl_tb: rtl/nonslew_ctrl.sv tb/nonslew_ctrl_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# CONTROLLER FLOW
# the kit's OpenROAD flow from the RTL, in build/flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/nonslew_ctrl/base
FLOW_INPUTS := rtl/nonslew_ctrl.sv flow/config.mk $(wildcard flow/*.tcl) $(wildcard flow/*.sdc) flow/run.py
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

flow:
	$(PYTHON) flow/run.py

# flow/run.py works in SIGNOFF_DIR when it is set, so it is cleared for a build
# that signoff starts. A run whose reports fail leaves its results behind, and
# they are removed to keep make from taking them as up to date.
$(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.gds &: $(FLOW_INPUTS)
	env -u SIGNOFF_DIR $(PYTHON) flow/run.py || \
		{ rm -f $(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.gds; exit 1; }

build/gds/nonslew_ctrl.gds: $(FLOW_RESULTS)/6_final.gds
	mkdir -p $(dir $@)
	cp $< $@

build/spice/nonslew_ctrl.sp: $(FLOW_RESULTS)/6_final.def flow/netlist.py $(KIT_CELLS)
	$(PYTHON) flow/netlist.py --def $< --cells $(KIT_CELLS) --out $@

# RANGE CROSSINGS
# outside CI; rewrites doc/crossings.md
crossings: rtl gds
	$(PYTHON) -m nonslew.crossings

# CLOCKED FUNCTION
# outside CI; the function bench on the extracted macro with the test clock running, through a
# configuration written here that adds the bench to signoff/ip.toml
clocked: rtl gds
	mkdir -p build/clocked
	printf '# written by make clocked\ninclude = "signoff/ip.toml"\n\n[[bench]]\nname = "function_clocked"\ndeck = "benches/function_clocked.sp"\npost = "python3 -m nonslew.post function"\n' > build/clocked/clocked.toml
	signoff sim build/clocked/clocked.toml function_clocked --corner typical,slow,fast -j 3 --samples 0

# SUPPLY-STEP ATTRIBUTION
# outside CI; prints the schematic's table of doc/failures.md at typical, 0.5 V in
attribution: rtl gds
	$(PYTHON) -m nonslew.attribution --channel 0.5 -j 2

# ONE BENCH WHILE DESIGNING
# make sim BENCH=settle CORNER=slow
sim: rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# WHAT CI RUNS
pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs even when one before it fails
BLOCKS := signoff/core.toml signoff/bias.toml signoff/testmux.toml signoff/ip.toml

signoff: rtl gds
	status=0; for config in $(BLOCKS) $(CONFIG); do signoff run $$config || status=$$?; done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
