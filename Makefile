# Jujora: build the counter for the simulations, run a conversion, run the tests.
#
#   make convert   the main job: the whole channel as transistors converts a 10 kOhm sensor at the
#                  typical corner, the counter acting through d_cosim; prints r_err_pct
#   make test      everything CI runs: measurement and logic tests, then `signoff run` on each
#                  configuration in signoff/
#   make rtl       the counter, compiled for Icarus and d_cosim (build/rtl/)

SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl convert test test-measure test-rtl logic-bench signoff clean

all: rtl

rtl: build/rtl/jujora_counter.vvp

build/rtl/jujora_counter.vvp: rtl/jujora_counter.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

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

signoff: rtl
	set -e; for config in $(CONFIGS); do signoff run $$config; done; cat signoff/pending

clean:
	rm -rf build
