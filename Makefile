SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(SCH))

.PHONY: all netlist cosim layout picture python sim test signoff review mismatch model-records plots flow flow-power clean

all: netlist cosim layout

netlist: $(NETLISTS)

cosim: $(BUILD)/cosim/ct_cal_cosim.so

LAYOUT_CELLS := ct_core ct_bias ct_ota ct_ref ct_outbuf
layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))

# each block's script runs in Magic in a folder of its own under build/layout, where Magic writes its .mag
# files, and writes the block's GDS beside that folder
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout/$*
	rm -f $(BUILD)/layout/$*/*.mag $@
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1
	@test -f $@ || { echo "magic: no $@, see $(BUILD)/layout/$*/magic.log"; exit 1; }
$(BUILD)/layout/ct_core.gds: layout/ct_bank.tcl layout/ct_comp.tcl layout/ct_latch.tcl layout/ct_timing.tcl

# the layout pictures in doc/ are committed; this remakes them from the GDS, the core alone and every drawn
# block side by side
comma := ,
picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/ct_core.gds -rd png=doc/ct_core.png
	klayout -zz -r layout/picture.py -rd png=doc/blocks.png \
	  -rd gds=$(subst $(eval) ,$(comma),$(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS)))

# xschem needs a writable home of its own; runs that start together can fail without undo_type memory
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $< >$(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem: no subckt in $@"; exit 1; }

# vlnggen names the library after its first argument ending in .v, hence the link,
# and exits 0 even when verilator fails, hence the test
$(BUILD)/cosim/ct_cal_cosim.so: rtl/ct_cal_cosim.sv rtl/ct_cal.sv
	@mkdir -p $(BUILD)/cosim
	rm -rf $(BUILD)/cosim/ct_cal_cosim_obj_dir $@
	ln -sf $(abspath rtl/ct_cal_cosim.sv) $(BUILD)/cosim/ct_cal_cosim.v
	cd $(BUILD)/cosim && ngspice -b vlnggen $(abspath rtl/ct_cal.sv) ct_cal_cosim.v >vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen: no $@, see $(BUILD)/cosim/vlnggen.log"; exit 1; }

# the behavioural view's period tables, from the curves that model-records writes; both are committed
views/cold_tick_periods.svh: views/cold_tick_periods.py tests/cases/curve_tt.txt tests/cases/curve_slow.txt tests/cases/curve_fast.txt
	python3 views/cold_tick_periods.py tests/cases $@

# the Python packages that the model and the tests import, installed where missing
python:
	@python3 -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || \
	  python3 -m pip install -q --disable-pip-version-check -r requirements.txt

sim: all python
	signoff sim signoff/cold_tick.toml trim --corner tt

test: all python
	python3 -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

# design-review runs and the corner crossings, one bench at one corner each; logs are kept in build/review
REVIEW_RUNS := dr_headroom:slow dr_headroom:tt_low dr_headroom:fast_low \
  dr_mirror_temp:tt dr_mirror_temp:slow dr_mirror_temp:fast \
  dr_supply:tt dr_supply:slow dr_supply:fast \
  dr_comp_delay:tt dr_comp_delay:slow dr_comp_delay:fast dr_comp_delay:fast_low \
  dr_string_noise:tt dr_string_noise:slow dr_string_noise:fast \
  power:slow power:fast_low power:slow_passives_low power:fast_passives_high

review: all
	@mkdir -p $(BUILD)/review
	@status=0; for run in $(REVIEW_RUNS); do bench=$${run%%:*}; corner=$${run##*:}; \
	  signoff sim review/cold_tick_review.toml $$bench --corner $$corner >$(BUILD)/review/$$bench.$$corner.log 2>&1 || status=1; \
	  echo "== $$bench $$corner"; grep -v '^Not a sign-off' $(BUILD)/review/$$bench.$$corner.log; done; exit $$status

# hold at -40 C and 125 C with ten mismatch seeds at tt, and the duty cycle of clk_out, outside CI
mismatch: all
	@mkdir -p $(BUILD)
	signoff sim review/cold_tick_mismatch.toml hold --corner tt --samples 10 --out $(BUILD)/mismatch >$(BUILD)/mismatch.log 2>&1; \
	  status=$$?; grep -v '^Not a sign-off' $(BUILD)/mismatch.log; exit $$status

# the model at each corner; writes the logic bench's curves into tests/cases and doc/model_records.rst,
# both committed. signoff sim exits 1 on the missed step row, so a run counts as made when it left
# its model.json, which records.py requires
model-records: all
	@rm -rf $(BUILD)/model-records; mkdir -p $(BUILD)/model-records
	@for corner in tt slow fast; do \
	  signoff sim signoff/cold_tick.toml model --corner $$corner --samples 0 -j 1 --out $(BUILD)/model-records/$$corner \
	    >$(BUILD)/model-records/$$corner.log 2>&1 & done; wait; \
	  grep -h -v '^Not a sign-off' $(BUILD)/model-records/*.log
	python3 -m model.records $(BUILD)/model-records tests/cases doc/model_records.rst
	python3 views/cold_tick_periods.py tests/cases views/cold_tick_periods.svh

# ct_cal through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# ct_cal's power at 32 MHz from the routed result that `make flow` left, into build/flow/power
flow-power:
	python3 flow/power.py

# datasheet plots from the last signoff run of cold_tick and the model records, both committed
plots:
	python3 doc/plots.py $(BUILD)/signoff/cold_tick/spec/values.csv $(BUILD)/model-records doc

clean:
	rm -rf $(BUILD)
