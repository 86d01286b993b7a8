# OCOVA: make (set-up and the typical-corner table), make check (what CI runs).
# Tools this needs on the machine: ngspice (45), python3 with numpy and pytest, and signoff,
# the project's sign-off command: only its SIGNOFF PASS is signed off.
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup tables gds layout-png test check sim signoff-tt pending plots readme datasheet tgc clean
.PHONY: ramp-tb ramp-reset flow ramp-plots
all: setup signoff-tt

include mk/gmid.mk

# set-up: the tables the sizing comments quote, built from ngspice sweeps of the kit
setup: tables
tables: gmid

# the drawn core's GDS (inpair, tiamirror) from layout/core.py
gds:
	$(PYTHON) layout/core.py build/gds

# the layout pictures in doc/ (needs klayout)
layout-png: gds
	klayout -zz -r doc/plot_layout.py

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
BENCH ?= gain
CORNER ?= tt
sim:
	signoff sim signoff/ocova.toml $(BENCH) --corner $(CORNER)

# the TGC replay at one corner (make tgc CORNER=ss_hot) and doc/tgc.png from that run;
# signoff sim exits 1 on a missed row too, and a failed run leaves no files to plot
tgc:
	signoff sim signoff/ocova.toml tgc --corner $(CORNER) -j 2 || true
	$(PYTHON) doc/plot_tgc.py build/signoff/ocova.sim.tgc/spec/tgc/$(CORNER)

# the typical-corner table: every bench at tt, each printing its figures and rows, on the
# drawn core's GDS (every bench simulates its extracted netlist). signoff sim exits 1 on a
# missed row, which the table shows; a bench that gives no figure ("not measured") or a sim
# that cannot run (exit 2 and above) stops make.
TT_BENCHES = gain ac noise thd loop psrr startup power op ctrl_dc rectify ctrl_loop op2 match xtalk power2 pd wake
signoff-tt: gds
	@for b in $(TT_BENCHES); do \
	  out=$$(signoff sim signoff/ocova.toml $$b --corner tt --samples 0); rc=$$?; \
	  printf '%s\n' "$$out" | grep -v '^Not a sign-off'; \
	  if [ $$rc -gt 1 ]; then echo "make: signoff sim $$b exited $$rc" >&2; exit 1; fi; \
	  if printf '%s\n' "$$out" | grep -q 'not measured'; then \
	    echo "make: bench $$b gave no figure for a row" >&2; exit 1; fi; \
	done

# the docs' plots (need matplotlib) from one signoff run's spec folder, and the README's
# table: make datasheet SPEC=/path/to/build/signoff/ocova/spec RUN="CI run at <commit>"
SPEC ?= build/signoff/ocova/spec
RUN ?= signoff run signoff/ocova.toml
# RUN reaches the scripts through the environment, so its text is never run by the shell
export RUN
plots:
	$(PYTHON) doc/plot_gain.py $(SPEC)/gain
	$(PYTHON) doc/plot_ctrl.py $(SPEC)/ctrl_dc
	$(PYTHON) doc/plot_model.py $(SPEC) --label "$$RUN"
	$(PYTHON) doc/plot_noise.py $(SPEC)/noise/tt --run "$$RUN"
	$(PYTHON) doc/plot_tgc.py $(SPEC)/tgc/tt
	$(PYTHON) doc/plot_thd.py doc/sweeps/thd.md
	$(PYTHON) doc/plot_dac.py $(SPEC)/dac_step --label "$$RUN"
readme:
	$(PYTHON) doc/results_table.py --run "$$RUN" --values $(SPEC)/values.csv
	$(PYTHON) doc/results_table.py --run "$$RUN" --values $(SPEC)/values.csv --readme doc/datasheet.md
datasheet: plots readme

# LONG SWEEPS
# what CI leaves out (design review R10, R17, R18, R20), a table each in doc/sweeps/; a point
# with no figure is recorded as failed, and the target exits non-zero after every table
SWEEPS = thd law-fine law-freq supply mm
SWEEP_TARGETS = $(addprefix sweep-,$(SWEEPS))
.PHONY: sweeps $(SWEEP_TARGETS)
sweeps: gds
	SWEEPS_TARGET=$@ $(PYTHON) -m ocova.sweeps $(SWEEPS)
$(SWEEP_TARGETS): sweep-%: gds
	SWEEPS_TARGET=$@ $(PYTHON) -m ocova.sweeps $*

# THE TGC RAMP'S LOGIC
# its self-checking bench and reset test in Icarus (run folders build/ramp_tb and
# build/ramp_reset), each printing its figures; the kit's stock OpenROAD flow to GDS in
# build/flow (about 3 minutes on 3 cores) and the figures read from its logs and reports
ramp-tb:
	$(PYTHON) -m ocova.ramp tb --dir build/ramp_tb
ramp-reset:
	$(PYTHON) -m ocova.ramp reset --dir build/ramp_reset
flow:
	flow/run.sh build/flow
	$(PYTHON) -m ocova.ramp_flow --parse build/flow
# doc/ramp_r26.png from build/ramp_tb and doc/ramp_layout.png from build/flow's GDS
# (make flow first; needs matplotlib and klayout): make ramp-plots RUN="make ramp-tb at ..."
ramp-plots: ramp-tb
	$(PYTHON) doc/plot_ramp.py build/ramp_tb --run "$$RUN"
	klayout -zz -r doc/plot_ramp_layout.py

pending:
	@echo "signoff/pending (every row, cell and fault not met or not built yet):"
	@cat signoff/pending

# what CI runs: build from source, pytest, signoff run on each configuration, the pending
# list; fails on SIGNOFF FAIL or ERROR (signoff's own exit code), passes on PASS or OPEN
check: setup gds test
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg; \
	done
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
