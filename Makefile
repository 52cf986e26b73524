CONFIG := signoff/nonslew.toml
PYTHON ?= python3
CORNER ?= typical
SIM := build/signoff/nonslew.sim

.PHONY: all rtl logic gds plots pytest signoff test sim crossings clean

# MAIN JOB
all: build/plots/function_$(CORNER).png

build/plots/function_$(CORNER).png: rtl gds
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0
	$(PYTHON) -m nonslew.plot function $(SIM).function/spec/function/$(CORNER)/function.txt $@ \
		--title "function bench, extracted core, $(CORNER)"

# DATASHEET PLOTS
# doc/plots is written by this target from fresh typical runs
plots: rtl gds
	$(MAKE) CORNER=typical build/plots/function_typical.png
	cp build/plots/function_typical.png doc/plots/function_typical.png
	signoff sim $(CONFIG) stability --corner typical --samples 0
	$(PYTHON) -m nonslew.plot loop $(SIM).stability/spec/stability/typical \
		doc/plots/loop_gain_typical.png --title "loop gain at VIN 0.3 V, extracted core, typical"
	$(PYTHON) layout/plot.py build/gds/nonslew_core.gds doc/plots/core_layout.png \
		--title "nonslew_core as drawn"

# CORE LAYOUT
# always redrawn, because a planted layout fault patches the script in a copy
gds:
	$(PYTHON) layout/nonslew_core.py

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

# RANGE CROSSINGS
# outside CI; rewrites doc/crossings.md
crossings: rtl gds
	$(PYTHON) -m nonslew.crossings

# ONE BENCH WHILE DESIGNING
# make sim BENCH=settle CORNER=slow
sim: rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# WHAT CI RUNS
pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: rtl gds
	status=0; signoff run signoff/core.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; exit $$status

test: pytest signoff

clean:
	rm -rf build
