# PUMOB monitor buffer

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/pumob.toml
BENCHES := gain loop noise dac trim settle supply function startup ramp drift model sar sar_reset flow
CORNERS := tt ss_cold ss_hot ff_hot
BENCH ?= function
CORNER ?= tt

RTL_VVP := build/rtl/pumob_ctrl.vvp
TESTER_VVP := build/benches/pumob_ctrl_tester.vvp
LOGIC := rtl/pumob_ctrl.sv benches/tester.sv

.PHONY: all setup rtl layout extracted layout-png flow plots datasheet demo sim signoff crossings test cpu clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# co-simulated logic
rtl: $(RTL_VVP) $(TESTER_VVP)

$(RTL_VVP): $(LOGIC)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s pumob_ctrl_start -o $@ $(LOGIC)

$(TESTER_VVP): $(LOGIC)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s pumob_ctrl_tester -o $@ $(LOGIC)

# drawn core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/pumob_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/pumob_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pumob_core.tcl > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s $@

# merged extraction of the drawn core
# Magic's capacitance-only extraction, as signoff extract writes it with the schematic's net names,
# with each device's fingers merged: the benches of signoff/pumob.toml simulate 48 transistors and two MIM plates, not 305 fingers.
CORE_MERGED := build/extracted/pumob_core_merged.spice

extracted: $(CORE_MERGED)

$(CORE_MERGED): $(CORE_GDS) spice/pumob_core.spice spice/pumob_ota.spice spice/pumob_trim_dac.spice tools/merge_fingers.py
	signoff extract signoff/pumob_core.toml pumob_core
	$(PYTHON) tools/merge_fingers.py build/extracted/pumob_core.spice $@

# picture of the drawn core for the documents
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) tools/layout_png.py $(CORE_GDS) doc/pumob_core_layout.png

# trim logic through the OpenROAD flow
flow:
	$(PYTHON) -m pumob_meas.flow

# datasheet plots and tables from the last signoff run in build/
RUN ?= signoff run of signoff/pumob.toml in build/signoff

plots:
	$(PYTHON) -m tools.plots

datasheet:
	$(PYTHON) tools/datasheet_table.py --run "$(RUN)"

# main job: the whole circuit at the typical corner, ending on each channel's tracking error
demo: setup rtl layout extracted
	$(MAKE) --no-print-directory sim BENCH=function CORNER=tt
	$(PYTHON) -m pumob_meas.demo build/signoff/pumob.sim.function

# one bench at one corner
sim: rtl layout extracted
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/
signoff: rtl layout extracted
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit $$?; \
	done

# shortest bench of each block at the crossings, outside CI
crossings: rtl layout extracted
	$(PYTHON) tools/crossings.py

test:
	$(PYTHON) -m pytest -v tests

# CPU seconds of one run of each bench at tt
# Deck benches are rerun by hand from their run folder, so that the figure is one run's alone.
DECK_BENCHES := gain loop noise dac trim settle supply function startup ramp
COMMAND_BENCHES := drift model sar sar_reset flow
# sar, sar_reset and flow simulate no corner
NO_CORNER := sar sar_reset flow

cpu: rtl layout extracted
	@for bench in $(DECK_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > /dev/null 2>&1 || { echo "$$bench failed" >&2; exit 1; }; \
	  folder=$$(ls -d build/signoff/pumob.sim.$$bench/spec/$$bench/tt* | head -n 1); \
	  init=$$(pwd)/build/signoff/pumob.sim.$$bench/spice; \
	  ( cd $$folder && SPICE_USERINIT_DIR=$$init PDK=ihp-sg13g2 /usr/bin/time -f "$$bench cpu_s = %U" ngspice -b run.sp > cpu.log 2>&1; tail -n 1 cpu.log ); \
	done
	@for bench in $(COMMAND_BENCHES); do \
	  case " $(NO_CORNER) " in *" $$bench "*) flags= ;; *) flags="--corner tt --samples 0" ;; esac; \
	  /usr/bin/time -f "$$bench cpu_s = %U" -o build/cpu_$$bench.txt signoff sim $(CONFIG) $$bench $$flags > /dev/null 2>&1 \
	    || { echo "$$bench failed" >&2; exit 1; }; \
	  cat build/cpu_$$bench.txt; \
	done

clean:
	rm -rf build spec
