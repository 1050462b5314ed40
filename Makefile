# leitclock: `make` runs the loop at the typical corner and prints its figures; `make check` is CI.
SIGNOFF ?= signoff
PYTHON  ?= python3
VERILATOR ?= verilator
YOSYS   ?= yosys
IVERILOG ?= iverilog
OPENVAF ?= openvaf

RTL := $(sort $(wildcard rtl/*.sv))
VA  := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

.PHONY: all loop deps check build rtl lint synth osdi harness draw layout tests signoff pending plots \
        bench-logic bench-reset bench-flow bench-bringup sw-tests crossings logic-case loop-tight model-tight spe-tight spe-edges \
        datasheet

all: loop

# Bench loop at the typical corner through signoff, after building what it runs on: the model's
# Verilog-A, the pll_ctrl harness and the pump's extraction (drawn again only when its sources change).
loop: deps osdi harness build/layout/lvs.ok
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

# Python packages the benches, plots and tests import
PACKAGES := numpy scipy matplotlib pytest

deps:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet $(PACKAGES)

# Everything built from source: the logic is linted and synthesised, the model's Verilog-A compiled,
# the pump drawn and compared with its schematic.
build: rtl osdi harness layout

# The d_cosim harnesses: pll_ctrl with the scripted bus master for benches loop, model and logic, and
# with the C bring-up's for bench bringup. Each is compiled again whenever the key of its sources and
# tools differs from the one it recorded; the benches check that key and never compile.
harness:
	$(PYTHON) tb/cosim.py build

rtl: lint synth

lint:
	$(VERILATOR) --lint-only -Wall --top-module pll_ctrl $(RTL)

# A Yosys or slang warning or a latch cell fails; ABC's note that its network is combinational is neither.
synth:
	@mkdir -p build/synth
	$(YOSYS) -q -l build/synth/yosys.log -p "read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; check -assert; stat" >/dev/null
	@if grep -E '^Warning:|: warning:|\$$_?(dlatch|DLATCH)|errors, [1-9][0-9]* warnings' build/synth/yosys.log; then \
	  echo "synth: latch or warning" >&2; exit 1; fi

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	$(OPENVAF) $< -o $@

# The pump's layout: Magic's generators draw it, netgen compares it with blocks/cp.spice (a mismatch
# fails, and lvs.ok is written only after a match), and KLayout plots it. Nothing under build/layout is
# committed. `make layout` always draws afresh; the fault on the layout relies on that.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl) blocks/cp.spice

layout: draw
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/cp.gds doc/cp_layout.png

draw:
	rm -rf build/layout
	$(MAGIC) layout/cp.tcl </dev/null
	test -f build/layout/cp.mag -a -f build/layout/cp.gds
	$(MAGIC) layout/lvs.tcl </dev/null
	touch build/layout/lvs.ok

build/layout/lvs.ok: $(LAYOUT_SOURCES)
	$(MAKE) --no-print-directory draw

# Tests of the project's own measurements (post scripts, lock test, budget) and of the C driver's
# register interface.
tests: sw-tests
	$(PYTHON) -m pytest -q tests

# The C driver, built as firmware is (C11, warnings as errors, never -march=native), against a register
# file of its own test.
SW_CC := gcc
SW_CFLAGS := -std=c11 -O2 -Wall -Wextra -Werror -Isw

sw-tests: build/sw/test_regs
	build/sw/test_regs

build/sw/test_regs: sw/leitclock.c sw/leitclock.h sw/tests/test_regs.c
	@mkdir -p build/sw
	$(SW_CC) $(SW_CFLAGS) sw/leitclock.c sw/tests/test_regs.c -o $@

# CI: build, test, sign off every configuration, print the open list.
check: deps build tests signoff pending

signoff:
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; $(SIGNOFF) run $$cfg; \
	  name=$$(basename $$cfg .toml); echo "== wall time of each bench run ($$name)"; \
	  $(PYTHON) benches/run_times.py build/signoff/$$name/spec; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# Plots for the datasheet (each script says what it generates).
plots:
	$(PYTHON) benches/tuning_plot.py
	$(PYTHON) model/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/settle/settle.txt doc/lock_transient.png
	$(PYTHON) model/plot_noise.py build/signoff/pll.sim.model/spec/model/tt/jitter/spectra.txt doc/phase_noise.png \
	  "bench model at tt (signoff sim signoff/pll.toml model --corner tt)"

# doc/datasheet.md from one signoff run: RUN_DIR (default build/signoff) and its name RUN_NAME
datasheet:
	$(PYTHON) benches/datasheet.py --run-dir $(or $(RUN_DIR),build/signoff) --run-name "$(RUN_NAME)" --out doc/datasheet.md

# Convergence runs, outside CI: half the step bounds and a lower charge tolerance (bench loop's
# without device bypass). Each phase figure must move by less than 1 ps against bench loop and bench spe.
loop-tight: build
	LEITCLOCK_NUMERICS=tight $(SIGNOFF) sim signoff/pll.toml loop --corner tt --out build/loop_tight -j 1

# Bench model with the phase detector's gain measured at half its step bound: the gain must move by
# less than 1 % (design review, R-17).
model-tight: build
	LEITCLOCK_NUMERICS=tight $(SIGNOFF) sim signoff/pll.toml model --corner tt --out build/model_tight -j 1

spe-tight: build
	$(SIGNOFF) sim signoff/pll.toml spe --corner tt --samples 0 --at tight=1 --out build/spe_tight -j 1

# Bench spe at tt with 30 and 150 ps edges on ref's source in place of 100 ps (design review, R-10).
spe-edges: build
	$(SIGNOFF) sim signoff/pll.toml spe --corner tt --samples 0 --at tedge=30p,150p --out build/spe_edges -j 2

# Every bench on the drawn pump and the blocks at the corner crossings, outside CI; results in
# doc/crossings.md.
crossings:
	$(PYTHON) benches/crossings.py

# Logic bench: pll_ctrl in d_cosim around the model (ngspice and Verilator).
bench-logic: osdi
	$(PYTHON) tb/logic_bench.py

# One case of the logic bench, failing (exit 3) when the case fails: the logic fault's check.
logic-case: osdi
	$(PYTHON) tb/logic_bench.py --only $(CASE) --strict

# Reset test of pll_ctrl in Icarus.
bench-reset:
	@mkdir -p build/reset
	$(IVERILOG) -g2012 -o build/reset/reset.vvp tb/reset_tb.sv $(RTL)
	vvp -n build/reset/reset.vvp

# pll_ctrl through the stock flow (build/flow): violations, slack at slow and fast, area and CPU.
bench-flow:
	tclsh flow/flow.tcl

# Bench bringup: the C bring-up (sw/) drives pll_ctrl's bus through DPI around the model (ngspice and
# Verilator), in the bringup harness of make harness.
bench-bringup: osdi
	$(PYTHON) tb/bringup_bench.py
