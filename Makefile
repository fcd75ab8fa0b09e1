# ==============================================================================
# Makefile: lane runs, tests and sign-off of viotap
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= typ
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# One BLAS thread and, on a processor with AVX2, OpenBLAS's Haswell kernels,
# the ones that it picks on this machine, so that the fits' least squares give
# the same bits on a machine whose processor would pick other kernels; the
# training that follows a fit turns a last-bit change into other codes.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
ifneq ($(shell grep -qw avx2 /proc/cpuinfo 2>/dev/null && echo avx2),)
export OPENBLAS_CORETYPE := Haswell
endif

.PHONY: verdicts all lane lane-short lane-behav model op powerup fit logic plots layout merged test signoff pending check clean

all: check

# ==============================================================================
# Lane
# ==============================================================================
lane:
	$(PYTHON) benches/lane.py --fibre long --corner $(CORNER) \
	    --rundir runs/lane_long_$(CORNER) --plot doc/plots/eye_long_$(CORNER).png

lane-short:
	$(PYTHON) benches/lane.py --fibre short --corner $(CORNER) \
	    --rundir runs/lane_short_$(CORNER) --plot doc/plots/eye_short_$(CORNER).png

# The behavioural views have no model fit of their own, so they run at given
# codes: delay,t0,t1,t2,t3,t4,threshold,pi. The default is what the logic
# trained on the model at typ (lane_long at typ).
CODES ?= 7,31,-31,21,-15,6,47,16

lane-behav:
	$(PYTHON) benches/lane.py --fibre long --corner typ --behav --codes $(CODES) \
	    --rundir runs/lane_behav --plot runs/lane_behav/eye.png

model:
	$(PYTHON) benches/model.py --corner $(CORNER) --rundir runs/model_$(CORNER)

op:
	$(PYTHON) benches/op.py --corner $(CORNER) --rundir runs/op_$(CORNER)

powerup:
	$(PYTHON) benches/powerup.py --corner $(CORNER) --rundir runs/powerup_$(CORNER)

fit:
	$(PYTHON) -m viotap.fit --corner $(CORNER) --out runs/fit_$(CORNER)

# ==============================================================================
# Logic
# ==============================================================================
logic:
	$(PYTHON) benches/logic.py --rundir runs/logic

plots:
	$(PYTHON) scripts/plot_channel.py

# ==============================================================================
# Layout
# ==============================================================================
# The tap summer's GDS and a picture of it, built and never committed. The
# script runs in a Python with the klayout module ($PYTHON_EXE), or else in
# KLayout itself.
ifdef PYTHON_EXE
LAYOUT_RUN := $(PYTHON_EXE) layout/tapsum.py build/gds
else
LAYOUT_RUN := klayout -zz -r layout/tapsum.py -rd outdir=build/gds
endif

layout:
	$(LAYOUT_RUN)

# Magic's extraction of the tap summer gives one device per gate stripe, and
# signoff/viotap.toml simulates it with its parallel fingers merged. It is
# taken from signoff/tapsum.toml, which has no extracted key: under that key
# signoff extract copies the project's own netlist.
merged: layout
	signoff extract signoff/tapsum.toml tapsum
	$(PYTHON) scripts/merge_fingers.py build/extracted/tapsum.spice build/merged/tapsum.spice

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test:
	$(PYTHON) -m pytest tests -q

# The shell's own and its children's CPU times close the run, and the tally
# splits them by bench (doc/notes/cpu.rst).
signoff: layout merged
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	    $(PYTHON) scripts/cpu_tally.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; echo "CPU time, shell then children (user system):"; times; exit $$status

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

# The verdicts close the run, so that its last lines say what failed: each
# configuration's check lines, the lines under them other than notes (failed
# items, cut to 240 characters) and its last line, or that its log is missing.
verdicts:
	@echo "== sign-off verdicts =="
	@for config in $(CONFIGS); do log=build/signoff-$$(basename $$config .toml).log; \
	    if [ -s $$log ]; then \
	        grep -E '^(PASS|FAIL|OPEN|ERROR) |^ +[^ ]|^SIGNOFF ' $$log | grep -Ev '^ +note:' | cut -c1-240; \
	    else echo "$$log: no log, so $$config has no verdict"; fi; \
	done

check: test
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory verdicts; exit $$status

clean:
	rm -rf build runs
