# Livtri build: xschem netlists, logic, tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic logic-bench test convert check crossings clean layout rules model-sweeps schematics flow flow-sim \
  flow-sim-final datasheet

all: netlists logic

netlists: $(NETLISTS)

# logic: the d_cosim image and the self-checking bench
logic: build/rtl/sar_logic_cosim.vvp build/rtl/sar_logic_tb.vvp

build/rtl/sar_logic_cosim.vvp: rtl/sar_logic.sv rtl/sar_logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/sar_logic_tb.vvp: rtl/sar_logic.sv rtl/tb/settling_dac.sv rtl/tb/sar_logic_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic-bench: build/rtl/sar_logic_tb.vvp
	vvp -n $<

test: all
	$(PYTHON) -m pytest -q tests

# one conversion run of the whole circuit at the typical corner
convert: all
	signoff sim signoff/livtri.toml convert --corner tt

# everything CI runs: build, tests, the core's layout and rules, the synthesized sequencer's bench, then both sign-offs whole
check: test layout rules flow-sim
	status=0; \
	signoff run signoff/livtri.toml || status=1; \
	signoff run signoff/livtri_core.toml || status=1; \
	exit $$status

# crossings of the ranges, outside CI: block benches, and conversions at both input common modes
crossings: all
	signoff sim benches/crossings.toml sampler cdac comparator comparator_noise bias trim \
	  --corner fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0 -j 2 --out build/crossings
	signoff sim benches/crossings.toml convert --corner slow_cold --at vcm_in=0.45,0.55 --samples 0 -j 2 \
	  --out build/crossings_vcm

# model sweeps, outside CI: ramp linearity, the -1 dBFS tone, error against settling time
model-sweeps:
	@mkdir -p build/model
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) benches/model_sweeps.py > build/model/sweeps.txt; \
	status=$$?; cat build/model/sweeps.txt; exit $$status

# comparator core layout and the flat netlist that LVS holds it to
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE_CELLS := preamp trim_dac comp_clkbuf strongarm sr_latch

layout: build/layout/comparators.gds build/layout/comparators.spice

build/layout/comparators.gds: layout/comparators.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparators.tcl > build/layout/comparators.log 2>&1 || { tail -20 build/layout/comparators.log; exit 1; }
	@grep '^comparators:' build/layout/comparators.log
	$(PYTHON_EXE) layout/extblock.py $@

build/layout/comparators.spice: layout/flatten.py $(addprefix build/xschem/,$(addsuffix .spice,$(CORE_CELLS))) spice/comparator.sp spice/comparators.sp
	@mkdir -p $(dir $@)
	$(PYTHON) layout/flatten.py comparators $@ $(filter-out layout/flatten.py,$^)

# latch-up tie distance and wide-metal spacing on the core
rules: build/layout/comparators.gds
	$(PYTHON_EXE) layout/rules.py $<

# layout picture for the documents
doc/comparators.png: build/layout/comparators.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# xschem comments out the top cell's .subckt and .ends, so put them back
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' $@
	@grep -q '^\.subckt ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# schematic pictures for the documents: xschem exports PNG only with a display, so it writes SVG and ImageMagick converts
SCHEMATICS := $(addprefix doc/schematics/,$(addsuffix .png,$(CELLS)))
.SECONDARY: $(addprefix build/schematics/,$(addsuffix .svg,$(CELLS)))

schematics: $(SCHEMATICS)

build/schematics/%.svg: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print svg $(abspath $@) 1200 860; exit' $<
	@test -s $@ || { echo "no picture from $<"; exit 1; }

doc/schematics/%.png: build/schematics/%.svg cells/picture.py
	@mkdir -p $(dir $@)
	$(PYTHON) cells/picture.py $< build/schematics/$*.inline.svg
	magick -font DejaVu-Sans build/schematics/$*.inline.svg -flatten -colors 16 -define png:exclude-chunks=date,time PNG8:$@

# datasheet curves: the model at the typical parameters, the recorded power figures, and a wake-up run at tt
# (outside CI, needs matplotlib)
WAKE_RUN := build/datasheet

datasheet: all
	signoff sim signoff/livtri.toml wakeup --corner tt --samples 0 -j 1 --out build/datasheet
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) doc/datasheet/plots.py --wake-run $(WAKE_RUN)/spec/wakeup/tt

clean:
	rm -rf build

# OpenROAD flow of the sequencer: prints setup_slack_ns, hold_slack_ns and route_violations
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

flow:
	flow/run.sh

# the RTL bench on the synthesized netlist, synthesized afresh, and on the last flow run's final netlist
FLOW_SIM := build/flow_sim

flow-sim:
	rm -rf $(FLOW_SIM) && mkdir -p $(FLOW_SIM)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_SIM) NUM_CORES=2 synth \
	  > $(FLOW_SIM)/synth.log 2>&1 || { tail -20 $(FLOW_SIM)/synth.log; exit 1; }
	flow/gatesim.sh $(FLOW_SIM)/results/ihp-sg13g2/sar_logic/base/1_2_yosys.v $(FLOW_SIM)

flow-sim-final:
	flow/gatesim.sh build/flow/results/ihp-sg13g2/sar_logic/base/6_final.v build/flow_sim_final
