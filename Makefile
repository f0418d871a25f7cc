# Jujora: build the logic for the simulations, run a conversion, run the tests and the flow.
#
#   make convert   the main job: the drawn blocks extracted, then the whole channel as transistors
#                  converts a 10 kOhm sensor at the typical corner, its logic acting through
#                  d_cosim; prints r_err_pct
#   make test      everything CI runs: the Python tests (measurement, model, datasheet), the
#                  latch-up distance of the drawn blocks, then `signoff run` on each configuration
#                  in signoff/ (its logic row runs the logic's Icarus benches)
#   make rtl       the counter, and the logic with the top bench's microcontroller, compiled for
#                  Icarus and d_cosim (build/rtl/)
#   make logic-bench  the logic's self-checking benches and reset tests in Icarus (the counter's
#                  and jujora_digital's); prints failures and reset_x, summed over both
#   make flow      jujora_digital through the stock OpenROAD flow (flow/run.sh, 2 cores, about
#                  3 minutes; build/flow/); prints violations, setup and hold slack
#   make layout    the drawn blocks: each layout/CELL.tcl run in Magic writes build/layout/CELL.gds
#   make latchup   each drawn block's N+ within 20 um of a p-tie in every part (LU.b), measured by
#                  layout/latchup.py in KLayout; fails on any part beyond, printed with its place
#   make extract   the drawn blocks extracted (build/extracted/CELL.merged.spice) for the channel
#   make wiring    the drawn core's wiring capacitance for its blocks' leaf benches
#                  (build/wiring/, from the extraction by layout/wiring.py)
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

.PHONY: all rtl layout latchup extract wiring pngs convert test test-measure test-rtl logic-bench flow signoff crossings datasheet clean

all: rtl

LOGIC_RTL := rtl/jujora_counter.sv rtl/jujora_regs.sv rtl/jujora_digital.sv

rtl: build/rtl/jujora_counter.vvp build/rtl/jujora_top_host.vvp

build/rtl/jujora_counter.vvp: rtl/jujora_counter.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# the logic with the top bench's microcontroller (an APB master), for benches/digital.inc
build/rtl/jujora_top_host.vvp: $(LOGIC_RTL) tb/jujora_top_host.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s jujora_top_host -o $@ $^

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := mirror osc_core

# the drawn core reads its devices and nets from its subcircuits
build/layout/osc_core.gds: layout/osc_core_procs.tcl layout/osc_core_comparator.tcl cir/osc_core.sp \
  cir/integ_ota.sp cir/comparator.sp cir/latch_steer.sp cir/dump_buf.sp cir/mode_sw.sp

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# LU.b measured part by part: the kit's deck, which the sign-off's drc runs, flags only an N+
# region that nowhere comes within 20 um of a p-tie
latchup: layout
	for c in $(LAYOUT_CELLS); do klayout -b -r layout/latchup.py -rd gds=build/layout/$$c.gds \
	  -rd cell=$$c || exit 1; done

# Magic's extraction of each drawn block (through signoff, with its LVS), its fingers merged:
# build/extracted/CELL.merged.spice, which the whole-channel configuration simulates
extract: layout
	for c in $(LAYOUT_CELLS); do signoff extract signoff/$$c.toml $$c && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice \
	  || exit 1; done

# The drawn core's wiring for the leaf benches of its blocks (comparator, integ_loop, dump_loop):
# layout/wiring.py carries the extracted core's capacitors on each block's nets onto the bench's copy
# of that block, build/wiring/BENCH.inc, which the bench includes
WIRING_CORE := build/extracted/osc_core.spice
wiring: extract
	mkdir -p build/wiring
	$(PYTHON) layout/wiring.py $(WIRING_CORE) cir/osc_core.sp benches/comparator.sp \
	  XCMPH:XCH XCMPL:XCL -o build/wiring/comparator.inc
	$(PYTHON) layout/wiring.py $(WIRING_CORE) cir/osc_core.sp benches/integ_loop.sp \
	  XINT:XINT XCMPH:XCMPH XCMPL:XCMPL --net SUM=sum -o build/wiring/integ_loop.inc
	$(PYTHON) layout/wiring.py $(WIRING_CORE) cir/osc_core.sp benches/dump_loop.sp \
	  XDB:XDB --net DUMP=dump -o build/wiring/dump_loop.inc

pngs: layout
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/$${c}_layout.png; done

convert: rtl extract
	signoff sim signoff/jujora.toml top --corner tt

test: test-measure latchup signoff

test-measure:
	$(PYTHON) -m unittest discover -s tests -v

build/rtl/jujora_counter_tb.vvp: rtl/jujora_counter.sv tb/jujora_counter_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

build/rtl/jujora_digital_tb.vvp: $(LOGIC_RTL) tb/jujora_digital_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s jujora_digital_tb -o $@ $^

LOGIC_BENCHES := jujora_counter_tb jujora_digital_tb

test-rtl: logic-bench
	cat $(LOGIC_BENCHES:%=build/rtl/%.log)

# The `logic` command bench of the sign-off: the counter's self-checking bench (tb/jujora_counter_tb)
# and the whole logic's around its reference model (tb/jujora_digital_tb), each with its reset test,
# in Icarus (about 25 s). Prints only the figures on stdout, failures and reset_x summed over both
# benches, and each failed check on stderr; fails when a bench did not run to its end (its one
# `failures = N` and one `reset_x = N` line, or its closing line `logic bench NAME: end`, missing).
logic-bench: $(LOGIC_BENCHES:%=build/rtl/%.vvp)
	set -e; for b in $(LOGIC_BENCHES); do $(VVP) -n build/rtl/$$b.vvp > build/rtl/$$b.log; done
	grep -h '^FAIL ' $(LOGIC_BENCHES:%=build/rtl/%.log) >&2 || true
	for b in $(LOGIC_BENCHES); do \
	  test $$(grep -cE '^failures = [0-9]+$$' build/rtl/$$b.log) -eq 1 && \
	  test $$(grep -cE '^reset_x = [0-9]+$$' build/rtl/$$b.log) -eq 1 && \
	  grep -qx "logic bench $$b: end" build/rtl/$$b.log || \
	  { echo "logic-bench: $$b did not run to its end" >&2; exit 1; }; done
	cat $(LOGIC_BENCHES:%=build/rtl/%.log) | awk '/^failures = [0-9]+$$/ {f += $$3} \
	  /^reset_x = [0-9]+$$/ {x += $$3} END {print "failures = " f; print "reset_x = " x}'

# The `flow` command bench of the sign-off: jujora_digital through the stock OpenROAD flow
flow:
	flow/run.sh

# The drawn blocks' configurations (a few single-core runs each) run beside the channel's, each
# into its own log, printed after the channel's run; any that fails fails the target.
BLOCK_CONFIGS := $(filter-out signoff/jujora.toml,$(CONFIGS))

signoff: rtl extract wiring
	mkdir -p build
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/jujora.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff.$$(basename $$config .toml).log; done; \
	cat signoff/pending; exit $$status

# Each block's shortest bench (mux4: leakage; v2i_ota: v2i_loop; v2i: v2i_hold; mirror; integ_ota:
# integ_loop; comparator; dump_buf: dump_loop; osc_core with latch_steer: core; bias: startup_fast;
# level shifters: lshift) at each crossing: NAME=corner and the shift of its supply or temperature.
CROSS_BENCHES := leakage v2i_loop v2i_hold mirror integ_loop comparator dump_loop core startup_fast lshift
CROSSINGS := ss_cold_3v6:ss_cold:--at@vdd=3.6 ss_hot_2v7:ss_cold:--at@temp=85 \
             ff_hot_2v7:ff_hot:--at@vdd=2.7 ff_cold_3v6:ff_hot:--at@temp=-40 \
             ss_pass_bcs:ss_pass_bcs: ff_pass_wcs:ff_pass_wcs:
CROSS_JOBS ?= 2

crossings: rtl wiring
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
