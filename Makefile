# crucds column readout macro

PYTHON ?= python3
CONFIG := signoff/crucds.toml
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CORNER ?= tt
VDD ?=
T ?=
# a process name picks the named corner of that process, then VDD and T override it
WAKE_CORNER = $(or $(if $(filter ss,$(CORNER)),slow_cold),$(if $(filter ff,$(CORNER)),fast_hot),$(CORNER))
export TMPDIR ?= /tmp

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all seq counter logic layout typ corners mc core model record plots datasheet wake test pytest signoff \
  seq_tb seq_reset seq_flow counter_tb counter_reset counter_flow pending clean

all: seq counter logic layout

# gate netlist of module $(1) in build/$(2), as Verilog and as Yosys JSON
define synthesis
mkdir -p build/$(2)
cp $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/$(2)/typ.lib
TOP=$(1) BUILD=build/$(2) yosys -q -l build/$(2)/synth.log -c flow/synth.tcl
endef

# the sequencer's and the counter's gates for their reset tests
seq: build/seq/sequencer_gates.v
counter: build/counter/counter_gates.v

build/seq/sequencer_gates.v: rtl/sequencer.sv flow/synth.tcl
	$(call synthesis,sequencer,seq)

build/counter/counter_gates.v: rtl/counter.sv flow/synth.tcl
	$(call synthesis,counter,counter)

# The transistor benches run the column's logic, the sequencer and the counter synthesised together,
# as a gate netlist in Icarus through d_cosim. The kit's standard-cell SPICE of the sequencer alone
# took more than half of every column bench's run time. Icarus's sorry lines on the kit's cells go
# to a log.
LOGIC_SOURCES = rtl/sequencer.sv rtl/counter.sv rtl/column_logic.sv

logic: build/logic/column_logic.sp

build/logic/column_logic.sp: export SOURCES = $(LOGIC_SOURCES)
build/logic/column_logic.sp: $(LOGIC_SOURCES) flow/synth.tcl flow/cosim_timescale.v flow/cosim_spice.py
	$(call synthesis,column_logic,logic)
	iverilog -g2012 -s column_logic -o build/logic/column_logic_gates.vvp flow/cosim_timescale.v \
	  build/logic/column_logic_gates.v $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
	  2> build/logic/cosim.log || { cat build/logic/cosim.log >&2; exit 1; }
	$(PYTHON) flow/cosim_spice.py build/logic/column_logic.json column_logic build/logic/column_logic_gates.vvp $@

# drawn OTA and bias, and their pictures in doc/
layout: build/layout/ota.gds build/layout/bias.gds

build/layout/ota.gds build/layout/bias.gds &: layout/core.py
	mkdir -p build/layout
	klayout -zz -r layout/core.py

# signoff runs the logic benches once for each corner, side by side, so each run has its own folder
LOGIC_RUN = build/$@/$(or $(SIGNOFF_CORNER),base)

# self-checking RTL bench of module $(1)
define logic_bench
mkdir -p $(LOGIC_RUN)
iverilog -g2012 -Wall -o $(LOGIC_RUN)/$@.vvp rtl/$(1).sv tb/$@.sv
vvp -n $(LOGIC_RUN)/$@.vvp
endef

# reset of module $(1) from unknown state, RTL and the gates from build/$(2) in one run. Icarus's
# sorry lines on the kit's cells go to a log.
define reset_test
mkdir -p $(LOGIC_RUN)
sed 's/^module $(1)(/module $(1)_gates(/' build/$(2)/$(1)_gates.v > $(LOGIC_RUN)/$(1)_gates.v
grep -q '^module $(1)_gates(' $(LOGIC_RUN)/$(1)_gates.v
iverilog -g2012 -o $(LOGIC_RUN)/$@.vvp rtl/$(1).sv $(LOGIC_RUN)/$(1)_gates.v \
  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v tb/$@.sv \
  2> $(LOGIC_RUN)/iverilog.log || { cat $(LOGIC_RUN)/iverilog.log >&2; exit 1; }
vvp -n $(LOGIC_RUN)/$@.vvp > $(LOGIC_RUN)/run.log; status=$$?; cat $(LOGIC_RUN)/run.log; \
  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_RUN)/run.log
endef

seq_tb:
	$(call logic_bench,sequencer)

seq_reset: seq
	$(call reset_test,sequencer,seq)

counter_tb:
	$(call logic_bench,counter)

counter_reset: counter
	$(call reset_test,counter,counter)

# stock OpenROAD flow to a routed design, with routing, antenna and slack figures, from
# flow/NAME_config.mk and flow/NAME.sdc
seq_flow:
	$(PYTHON) flow/logic_flow.py seq

counter_flow:
	$(PYTHON) flow/logic_flow.py counter

# one CDS cycle at typical
typ: logic layout
	signoff sim $(CONFIG) cycle --corner tt | tee build/typ.txt

# CPU tally of signoff/crucds.toml, in seconds of one thread for each run (from a run folder's first
# file to its last, symlinks left out), in the clean-clone CI run of 5cb2a21 on 2026-12-26 on the 8
# cores of this machine, which the other two configurations shared for their first 155 s. The
# column's logic runs in d_cosim; with the sequencer's cells as SPICE the tally was 10,582 s.
#
#   bench             tt   slow_hot  slow_cold  fast_hot   in all  rows
#   settle            134  124       137        131        1002    settling, and at each corner again at
#                     57   55        59         56                 gain 8 (settling_gain8) and
#                     61   63        66         61                 gain 16 (settling_gain16)
#   cycle             154  149       153        149        774     function_typ, function, active_current,
#                                                                  and 86 s at tt gain 8 (function_gain8),
#                                                                  83 s at tt gain 16 (function_gain16,
#                                                                  active_current_gain16)
#   offset            60 samples at tt, 13 to 17 s each    934     offset, offset_gain16 (30 at each gain)
#   inl               158  146       150        154        608     inl, lag
#   model             88   86        94         80         348     model_agreement, ota_gain, code_inl,
#                                                                  code_dnl
#   wake              45   43        46         41         211     wake, wake_stretch, and 36 s for
#                                                                  wake_fast_cold at fast_hot, -40 C
#   convert           41   39        43         40         163     conversion_code
#   pd                39   36        44         34         151     powerdown_current
#   comparator        39   33        41         37         149     comparator_delay, trip_linearity,
#                                                                  comparator_current, comparator_kickback
#   startup           32   35        35         30         133     startup
#   stability         25   27        25         23         100     stability rows at gains 4 and 16
#   supply_step       50   47        -          -          97      supply_step, pixel_supply_step
#   counter_flow      48 (no corner)                       48      counter_drc to counter_hold_fast
#   noise             -    41        -          -          41      noise, noise_stretch, gain 16 printed
#   seq_flow          38 (no corner)                       38      flow and slack rows
#   comparator_noise  -    4         -          -          4       comparator_noise
#   seq_tb, seq_reset, counter_tb, counter_reset: 1 s or less each (no corner)
#   The comparator bench is the leaf alone, its nine levels and the dark one driven from the bench
#   through S_hold and the stage's closed-loop resistance onto C_hold, because a whole-column run of
#   converter rows at every corner would cost more than CI allows; the whole column shows the
#   converter on the convert bench (conversion_code), with the counter in d_cosim.
#   in all 4,804 s of CPU; crucds ended 818 s after the start of make signoff, 187 s of it in the
#   four faults after the rows, beside signoff/bias.toml (155 s) and signoff/ota.toml (88 s), and
#   make test took 837 s
#
# every bench at every corner, and the mismatch run
corners: logic layout
	for bench in cycle settle wake pd inl supply_step convert comparator stability startup; do \
	  signoff sim $(CONFIG) $$bench || exit 1; done

mc: logic layout
	signoff sim $(CONFIG) offset --corner tt --samples 30 --out build/mc/offset30
	signoff sim $(CONFIG) offset --corner tt --samples 300 --out build/mc/offset300
	signoff sim benches/hand.toml pixel_offset --corner tt --samples 30 --out build/mc/pixel_offset

# time to ready at any process, supply and temperature
wake: logic layout
	signoff sim $(CONFIG) wake --corner $(WAKE_CORNER) $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

# drawn core: extraction, our own rule figures, settle and noise beside the schematic's
core: logic layout
	signoff extract signoff/ota.toml ota bias
	$(PYTHON) layout/rules.py build/layout/ota.gds build/layout/bias.gds
	signoff sim $(CONFIG) settle noise --out build/core/extracted
	signoff sim $(CONFIG) settle noise --schematic --out build/core/schematic
	@echo "== row, corner, schematic, extracted OTA and bias"
	@$(PYTHON) measure/beside.py build/core/schematic/spec/values.csv build/core/extracted/spec/values.csv

# Python model: block runs and the transistor cycle at every corner, then its INL, noise and wake-up
model: layout
	signoff sim $(CONFIG) model --out build/model/runs
	$(PYTHON) model/report.py build/model/runs build/model/figures.csv

# record of a sign-off run in doc/record, then the plots and the datasheet drawn from it
# make record RUN_DIR=... RUN_NAME="CI run" RUN_HOW=".ci/run on a clean clone" names the run
RUN_DIR ?= build/signoff/crucds
RUN_NAME ?= sign-off run
RUN_HOW ?=
SCHEMATIC_RUN ?= build/core/schematic
OFFSET_RUN ?= build/mc/offset300

record:
	$(PYTHON) doc/record.py $(RUN_DIR) --out doc/record --name "$(RUN_NAME)" $(if $(RUN_HOW),--how "$(RUN_HOW)") \
	  $(if $(wildcard $(SCHEMATIC_RUN)/spec/values.csv),--schematic $(SCHEMATIC_RUN)) \
	  $(if $(wildcard $(OFFSET_RUN)/spec/offset),--offsets $(OFFSET_RUN))

plots: model
	$(PYTHON) doc/plots.py $(RUN_DIR) --model build/model/figures.csv \
	  $(if $(wildcard build/model/inl_steps.csv),--model-inl build/model/inl_steps.csv)

datasheet: model
	$(PYTHON) doc/datasheet.py --model build/model/figures.csv

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into a log of its own that is printed once all have
# ended, so bias and ota run beside crucds instead of after it.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: seq counter logic layout
	@mkdir -p build/logs
	@start=$$(date +%s); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.*; \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > build/logs/$$name.seconds ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  echo "== $$config: ended $$(cat build/logs/$$name.seconds) s after the start"; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || failed=1; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# each stage prints its wall time
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory seq counter logic layout || exit 1; echo "== build: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest || exit 1; echo "== pytest: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff || exit 1; echo "== signoff: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
