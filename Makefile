# ZARIN-RATIO build

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/zr_ctrl.sv rtl/zr_sync.sv rtl/zr_clock_mux.sv rtl/zr_clock_gate.sv \
       rtl/zr_ripple.sv rtl/zr_toggle.sv
VENV := build/venv
CONFIG := signoff/zarin_ratio.toml
PAIR_CONFIG := signoff/zr_pair.toml
DESIGN_CONFIG := sweeps/design.toml
JOBS ?= $(shell nproc)
TOOLS := xschem ngspice verilator iverilog vvp signoff g++ make python3 magic yosys openroad

.PHONY: all netlist cosim venv tools rtl-test python-test words sim signoff pending test clean crossings locking

all: netlist cosim gds

netlist: $(NETLISTS)

# xschem comments out the top .subckt; restore it so that decks can include the file
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

cosim: build/cosim/zr_ctrl_cosim.so

# vlnggen names the library after the first .v file it is given, so the wrapper is copied under that name
build/cosim/zr_ctrl_cosim.so: rtl/zr_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/zr_ctrl_cosim_obj_dir $@
	cp rtl/zr_ctrl_cosim.sv $(@D)/zr_ctrl_cosim.v
	cd $(@D) && ngspice vlnggen -- --top-module zr_ctrl_cosim zr_ctrl_cosim.v $(RTL:%=../../%) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "missing PDK: $(PDK_ROOT)/$(PDK)"; exit 1; }

build/rtl/zr_ctrl_tb: tests/rtl/zr_ctrl_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tests/rtl/zr_ctrl_tb.sv $(RTL)

build/rtl/zr_trim_tb: tests/rtl/zr_trim_tb.sv rtl/zr_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tests/rtl/zr_trim_tb.sv rtl/zr_trim.sv

rtl-test: build/rtl/zr_ctrl_tb build/rtl/zr_trim_tb
	vvp -n build/rtl/zr_ctrl_tb | tee build/rtl/zr_ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/zr_ctrl_tb.log
	vvp -n build/rtl/zr_trim_tb | tee build/rtl/zr_trim_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/zr_trim_tb.log

# Logic bench around the real-number model, and the reset test. Each image is built for one case of
# tests/cases, whose frequencies the model compiles in.
LOGIC_BUILD ?= build/logic
LOGIC_RTL := $(sort $(RTL) rtl/zr_trim.sv)
MODEL := model/zr_analog_model.sv
LOGIC_IMAGES := $(addprefix $(LOGIC_BUILD)/,zr_model_tb_table zr_model_tb_gap zr_logic_tb_nominal zr_logic_tb_mismatch \
                zr_logic_tb_saturate zr_reset_tb_nominal zr_model_top_nominal zr_model_top_stall)

.PHONY: logic-build logic-bench
.PRECIOUS: $(LOGIC_BUILD)/%/zr_model_params.svh

logic-build: $(LOGIC_IMAGES)

# The model includes zr_model_params.svh, so each case gets a folder of its own for -I
$(LOGIC_BUILD)/%/zr_model_params.svh: tests/cases/logic_%.svh
	@mkdir -p $(@D)
	cp $< $@

$(LOGIC_BUILD)/zr_model_tb_%: tests/logic/zr_model_tb.sv $(MODEL) $(LOGIC_BUILD)/%/zr_model_params.svh
	iverilog -g2012 -I $(LOGIC_BUILD)/$* -s zr_model_tb -o $@ $(filter %.sv,$^)

$(LOGIC_BUILD)/zr_logic_tb_%: tests/logic/zr_logic_tb.sv $(MODEL) $(LOGIC_RTL) $(LOGIC_BUILD)/%/zr_model_params.svh
	iverilog -g2012 -I $(LOGIC_BUILD)/$* -s zr_logic_tb -o $@ $(filter %.sv,$^) 2> $@.log || { cat $@.log; exit 1; }

$(LOGIC_BUILD)/zr_reset_tb_%: tests/logic/zr_reset_tb.sv $(MODEL) $(LOGIC_RTL) $(LOGIC_BUILD)/%/zr_model_params.svh
	iverilog -g2012 -I $(LOGIC_BUILD)/$* -s zr_reset_tb -o $@ $(filter %.sv,$^) 2> $@.log || { cat $@.log; exit 1; }

$(LOGIC_BUILD)/zr_model_top_%: model/zr_model_top.sv $(MODEL) $(LOGIC_RTL) $(LOGIC_BUILD)/%/zr_model_params.svh
	iverilog -g2012 -I $(LOGIC_BUILD)/$* -s zr_model_top -o $@ $(filter %.sv,$^) 2> $@.log || { cat $@.log; exit 1; }

# prints logic.failures and logic.unknown_outputs
logic-bench: logic-build
	bash tests/logic/run.sh $(LOGIC_BUILD)

python-test: venv
	PATH=$(abspath $(VENV))/bin:$$PATH python -m pytest -q tests/python

# regenerate the default conversion words after a change to the analog blocks; trim.py reads
# the bench's own log, because signoff's summary rounds the ratios to five digits
words: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(DESIGN_CONFIG) ratio --corner tt --out build/words/ratio -j 1
	$(VENV)/bin/python trim/trim.py ratios build/words/ratio/spec/ratio/tt/run.log --include benches/conversion_words.inc \
	    --run "signoff sim $(DESIGN_CONFIG) ratio --corner tt"

# one conversion at the typical corner, 27 C
sim: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(DESIGN_CONFIG) conversion --corner tt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run the pair's configuration beside the macro's, its output kept until the macro's is done,
# then print the pending list whatever the verdicts, and fail if either configuration failed
signoff: all venv
	@mkdir -p build
	status=0; \
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(PAIR_CONFIG) > build/signoff-pair.log 2>&1 & pair=$$!; \
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG) || status=$$?; \
	wait $$pair || status=$$?; \
	cat build/signoff-pair.log; \
	$(MAKE) --no-print-directory pending; exit $$status

# each block's shortest bench once at the crossing corners, outside CI
CROSSINGS := x_ss_cold_bcs,x_ff_hot_low,x_ff_hot_wcs,x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot
crossings: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim sweeps/crossings.toml startup gen loop channel conversion \
	    --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the extracted pair near equal ring frequencies behind a supply resistance, outside CI
locking: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim sweeps/locking.toml locking --corner ff_hot \
	    --at vref_in=0.2777 --at vptat_in=0.2309,0.2538,0.2680,0.2728,0.2753,0.2777 --at rsup_ohm=0,20 -j $(JOBS) --out build/locking

# the pair bench also at each extreme corner's own temperature, outside CI
corner-temps: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/zr_pair.toml pair --corner ss_cold,ff_hot --at corner_runs=1 \
	    -j $(JOBS) --out build/corner-temps/pair

test: tools all venv rtl-test python-test signoff

clean:
	rm -rf build

# Drawn pair: layout, its schematic netlist for LVS, and its picture
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: gds picture

gds: build/gds/zr_pair.gds

netlist: build/netlist/zr_pair.spice

# Magic leaves out EXTBlock over rppd, so layout/extblock.py adds it to the written GDS
build/gds/zr_pair.gds: layout/zr_pair.tcl layout/extblock.py $(VENV)/installed
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zr_pair.tcl < /dev/null > build/gds/zr_pair.log 2>&1
	grep -q '^zr_pair: wrote ' build/gds/zr_pair.log || { tail -20 build/gds/zr_pair.log; rm -f $@; exit 1; }
	$(VENV)/bin/python layout/extblock.py $@ $@

# The leaves and the pair in one file, without includes or estimated wire loads, which LVS can't match
build/netlist/zr_pair.spice: spice/zr_pair.spice build/netlist/zr_swap.spice build/netlist/zr_gm.spice build/netlist/zr_vco.spice
	{ echo '* ZARIN-RATIO matched channel pair with its leaves'; \
	  sed -e '/^[Xx][^ ]* .* cparasitic /d' $(filter build/%,$^); \
	  sed -e '1d' -e '/^\.include/d' $<; } > $@

picture: doc/zr_pair.png

doc/zr_pair.png: build/gds/zr_pair.gds layout/picture.py
	$(VENV)/bin/python layout/picture.py $< $@

# Datasheet figures from the last sign-off run of the macro
.PHONY: plots

plots: venv
	$(VENV)/bin/python doc/plots.py build/signoff/zarin_ratio doc

# Logic through the kit's stock OpenROAD flow, into build/flow; the flow bench runs the same script in its run folder
.PHONY: flow

flow:
	flow/run.sh
