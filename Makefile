# leitclock: `make` runs the loop at the typical corner and prints its figures; `make check` is CI.
SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: all loop check build signoff pending plots bench-logic bench-reset bench-flow bench-bringup

all: loop

# Bench loop at the typical corner through signoff (settling run and ten transistor cycles).
loop:
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

# Everything is built from source: so far the analog blocks are hand-written SPICE and need no build step.
build:
	@echo "build: blocks are SPICE subcircuits; nothing to compile yet"

# CI: build, sign off every configuration, print the open list.
check: build signoff pending

signoff:
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; $(SIGNOFF) run $$cfg; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# Plots for the datasheet (each script says what it generates).
plots:
	$(PYTHON) benches/tuning_plot.py
	$(PYTHON) model/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/settle/settle.txt doc/lock_transient.png

# Benches of parts not built yet: they fail, and their rows stand on signoff/pending.
bench-logic bench-reset bench-flow bench-bringup:
	@echo "$@: not built yet (the SystemVerilog logic, its benches, the flow and the C bring-up come later)" >&2
	@exit 1
