# Jujora: build the counter for the simulations, run a conversion, run the tests.
#
#   make convert   the main job: the whole channel as transistors converts a 10 kOhm sensor at the
#                  typical corner, the counter acting through d_cosim; prints r_err_pct
#   make test      everything CI runs: measurement and logic tests, then `signoff run` on each
#                  configuration in signoff/
#   make rtl       the counter, compiled for Icarus and d_cosim (build/rtl/)
#   make layout    the drawn blocks: each layout/CELL.tcl run in Magic writes build/layout/CELL.gds
#   make extract   the drawn blocks extracted (build/extracted/CELL.merged.spice) for the channel
#   make pngs      the layout pictures in doc/ (generated from build/layout by layout/png.py)
#   make crossings each block's shortest bench at the crossings beyond the three corners, once
#                  (outside CI, 30 minutes with CROSS_JOBS=3); writes doc/crossings.md
#   make datasheet doc/datasheet.md, its plots doc/datasheet_*.png and README.md's results table,
#                  from the sign-off run in build/signoff/ (after `make test`; runs no simulation)

SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout extract pngs convert test test-measure test-rtl logic-bench signoff crossings datasheet clean

all: rtl

rtl: build/rtl/jujora_counter.vvp

build/rtl/jujora_counter.vvp: rtl/jujora_counter.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := mirror osc_core

# the drawn core reads its devices and nets from its subcircuits
build/layout/osc_core.gds: layout/osc_core_procs.tcl layout/osc_core_comparator.tcl cir/osc_core.sp \
  cir/integ_ota.sp cir/comparator.sp cir/latch_steer.sp cir/dump_buf.sp

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# Magic's extraction of each drawn block (through signoff, with its LVS), its fingers merged:
# build/extracted/CELL.merged.spice, which the whole-channel configuration simulates
extract: layout
	for c in $(LAYOUT_CELLS); do signoff extract signoff/$$c.toml $$c && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice \
	  || exit 1; done

pngs: layout
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/$${c}_layout.png; done

convert: rtl
	signoff sim signoff/jujora.toml top --corner tt

test: test-measure test-rtl signoff

test-measure:
	$(PYTHON) -m unittest discover -s tests -v

build/rtl/jujora_counter_tb.vvp: rtl/jujora_counter.sv tb/jujora_counter_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

test-rtl: build/rtl/jujora_counter_tb.vvp
	$(VVP) -n $< | tee build/rtl/jujora_counter_tb.log
	grep -q '^failures = ' build/rtl/jujora_counter_tb.log

# The `logic` command bench of the sign-off: the counter's self-checking bench and reset test in
# Icarus; prints only its figures (failures, reset_x) on stdout, each failed check on stderr, and
# fails when the bench did not run to its end.
logic-bench: build/rtl/jujora_counter_tb.vvp
	$(VVP) -n $< > build/rtl/logic_bench.log
	grep '^FAIL ' build/rtl/logic_bench.log >&2 || true
	grep -E '^(reset_x|failures) = [0-9]+$$' build/rtl/logic_bench.log
	test $$(grep -cE '^(reset_x|failures) = [0-9]+$$' build/rtl/logic_bench.log) -eq 2

signoff: rtl extract
	set -e; for config in $(CONFIGS); do signoff run $$config; done; cat signoff/pending

# Each block's shortest bench (mux4: leakage; v2i_ota: v2i_loop; v2i: v2i_hold; mirror; integ_ota:
# integ_loop; comparator; dump_buf: dump_loop; osc_core with latch_steer: core; bias: startup_fast;
# level shifters: lshift) at each crossing: NAME=corner and the shift of its supply or temperature.
CROSS_BENCHES := leakage v2i_loop v2i_hold mirror integ_loop comparator dump_loop core startup_fast lshift
CROSSINGS := ss_cold_3v6:ss_cold:--at@vdd=3.6 ss_hot_2v7:ss_cold:--at@temp=85 \
             ff_hot_2v7:ff_hot:--at@vdd=2.7 ff_cold_3v6:ff_hot:--at@temp=-40 \
             ss_pass_bcs:ss_pass_bcs: ff_pass_wcs:ff_pass_wcs:
CROSS_JOBS ?= 2

crossings: rtl
	set -e; for c in $(CROSSINGS); do \
	  name=$${c%%:*}; rest=$${c#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $$corner $${at/@/ } \
	    --samples 0 -j $(CROSS_JOBS) --out build/crossings/$$name || true; done
	$(PYTHON) benches/crossings.py benches/crossings.toml doc/crossings.md \
	  $$(echo $(CROSS_BENCHES) | tr ' ' ,) -- \
	  "ss_cold_3v6=ss, -40 C, 3.6 V (ss_cold at 3.6 V)" \
	  "ss_hot_2v7=ss, 85 C, 2.7 V (ss_cold at 85 C)" \
	  "ff_hot_2v7=ff, 85 C, 2.7 V (ff_hot at 2.7 V)" \
	  "ff_cold_3v6=ff, -40 C, 3.6 V (ff_hot at -40 C)" \
	  "ss_pass_bcs=ss MOS, res and cap bcs, -40 C, 2.7 V" \
	  "ff_pass_wcs=ff MOS, res and cap wcs, 85 C, 3.6 V"

# The datasheet reads the run of each configuration in build/signoff/ (the channel's first) and
# fails on any missing or garbled file. RUN_LABEL names the run besides its folder (the commit it
# ran on, for one); DATASHEET_CONFIGS narrows the configurations read.
RUN_LABEL ?=
DATASHEET_CONFIGS ?= signoff/jujora.toml $(filter-out signoff/jujora.toml,$(CONFIGS))

datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff $(if $(RUN_LABEL),--label "$(RUN_LABEL)") \
	  $(DATASHEET_CONFIGS)

clean:
	rm -rf build
