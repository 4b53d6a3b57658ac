PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := vref_sky130 vref_sg13g2
KITS := sky130 sg13g2
# kits whose block around the core is sized; SG13G2 has its core only so far
BLOCK_KITS := sky130

# one thread a process; the pools share the cores
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
# The fits' sixth digit follows the kernels that OpenBLAS and numpy pick for the host's vector unit
# (OpenBLAS's Prescott kernel moved two figures of fits/sky130.toml), so both are pinned to AVX2
export OPENBLAS_CORETYPE := Haswell
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR

.PHONY: dead-start all netlists build-netlists layout check-layout handsize fit check-fits fit-check size check-size study agreement curvature second-calc mc long loop budget period-cost speed test signoff clean tables

all: build-netlists layout

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $$($(PY) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

# Committed netlists; `make all` writes fresh copies into build/ for the rebuilt check
netlists: $(VENV)/done
	@for kit in $(KITS); do $(PY) -m gimlet_vref.netlist $$kit || exit 1; done

build-netlists: $(VENV)/done
	@for kit in $(KITS); do $(PY) -m gimlet_vref.netlist $$kit --out build/cells/$$kit || exit 1; done

layout: $(VENV)/done
	$(PY) -m gimlet_vref.layout.core sky130 build/gds/vref_core.gds

check-layout: layout
	$(PY) -m gimlet_vref.layout.check build/gds/vref_core.gds

# gm/ID tables alone, into build/gmid (make size builds its own)
tables: $(VENV)/done
	$(PY) -m gimlet_vref.gmid sky130 --out build/gmid

handsize: $(VENV)/done
	$(PY) -m gimlet_vref.handsize sky130

# Committed fits and their study pages; check-fits refits into build/ and compares
fit: $(VENV)/done
	@for kit in $(KITS); do $(PY) -m gimlet_vref.fit_command $$kit --doc docs/study || exit 1; done

check-fits: $(VENV)/done
	@for kit in $(KITS); do \
	    $(PY) -m gimlet_vref.fit_command $$kit --out build/fits --doc build/study --folder build/fit || exit 1; \
	    diff -u fits/$$kit.toml build/fits/$$kit.toml || { echo "fits/$$kit.toml differs from make fit"; exit 1; }; \
	    diff -u docs/study/fit_$$kit.md build/study/fit_$$kit.md || { echo "docs/study/fit_$$kit.md differs from make fit"; exit 1; }; \
	done

# Committed sizing: the core from the fits, then the block around it from the gm/ID tables, which
# go into build/size/KIT. check-size sizes into build/ and compares both the design files and reports.
size: $(VENV)/done
	@for kit in $(KITS); do $(PY) -m gimlet_vref.core_sizing $$kit || exit 1; done
	@for kit in $(BLOCK_KITS); do $(PY) -m gimlet_vref.integrator $$kit || exit 1; done
	@for kit in $(BLOCK_KITS); do $(PY) -m gimlet_vref.startup $$kit || exit 1; done

check-size: $(VENV)/done
	@for kit in $(KITS); do $(PY) -m gimlet_vref.core_sizing $$kit --out build/designs >/dev/null || exit 1; done
	@for kit in $(BLOCK_KITS); do \
	    $(PY) -m gimlet_vref.integrator $$kit --designs build/designs --doc build/sizing || exit 1; \
	    $(PY) -m gimlet_vref.startup $$kit --designs build/designs --doc build/sizing || exit 1; \
	    diff -u docs/sizing/$$kit.md build/sizing/$$kit.md || { echo "docs/sizing/$$kit.md differs from make size"; exit 1; }; \
	done
	@for kit in $(KITS); do \
	    diff -u designs/$$kit.toml build/designs/$$kit.toml || { echo "designs/$$kit.toml differs from make size"; exit 1; }; \
	done

# Solver against ngspice: the study pages, or the agreement alone
study: $(VENV)/done
	$(PY) -m gimlet_vref.study $(KITS) --doc docs/study

agreement: $(VENV)/done
	$(PY) -m gimlet_vref.study $(KITS) --check

# The solver's d2VREF/dT2 at 27 C against a hand calculation from the fits, on the committed designs
curvature: $(VENV)/done
	$(PY) -m gimlet_vref.curvature $(KITS)

# Fitted n, alpha and sigma against ngspice; the line prediction needs a sign-off run
fit-check: $(VENV)/done
	$(PY) -m gimlet_vref.fit_check sky130 --values build/signoff/vref_sky130/spec/values.csv
	$(PY) -m gimlet_vref.fit_check sg13g2

second-calc: $(VENV)/done
	$(PY) -m gimlet_vref.second_calc sky130 build/signoff/vref_sky130/spec/values.csv

# 300 mismatch samples of the extracted core at tt, outside CI, against the 0.5 % bound and the solver's predicted spread
MC_SAMPLES := 300
mc: all $(VENV)/done
	signoff sim signoff/vref_sky130.toml core --corner tt --samples $(MC_SAMPLES)
	$(PY) -m gimlet_vref.mc_check sky130 build/signoff/vref_sky130.sim.core/spec/core --samples $(MC_SAMPLES)

# CPU of one clock period of the SKY130 vref_top schematic at tt, and what each option and cell adds
# (design review R23); one ngspice a worker, into build/period_cost/table.md
PERIOD_COST_WORKERS := 4
period-cost: $(VENV)/done
	$(PY) -m gimlet_vref.period_cost --workers $(PERIOD_COST_WORKERS)

# Wall-clock times of the calls the sizing repeats; printed only, they gate nothing
speed: $(VENV)/done
	$(PY) -m gimlet_vref.speed

# Each block bench at tt in its short and long forms, every short-form figure beside its long-form twin
# within a tenth of its row's margin at tt. One signoff sim a form runs all the benches, so that they
# share their runs as in a sign-off; each bench's folder is linked to it for the comparison.
LONG_BENCHES := settle temp supply line startup release psrr
long: all $(VENV)/done
	rm -rf build/long && mkdir -p build/long/short build/long/long
	for form in short long; do \
	    GIMLET_BENCH_FORM=$$form signoff sim signoff/vref_sky130.toml $(LONG_BENCHES) --corner tt --schematic \
	        --out build/long/run_$$form > build/long/$$form.txt 2>&1 \
	        || { tail -n 20 build/long/$$form.txt; echo "the $$form form: signoff sim failed"; exit 1; }; \
	    for bench in $(LONG_BENCHES); do ln -s ../run_$$form build/long/$$form/$$bench; done; \
	done
	$(PY) -m gimlet_vref.long_form --short build/long/short --long build/long/long --config signoff/vref_sky130.toml \
	    --spread-pct $$($(PY) -c "import tomllib; print(tomllib.load(open('designs/sky130.toml', 'rb'))['core']['sigma_vref_pct'])") \
	    --out build/long/table.md

# The CI budget from the bottom up: every run of every configuration through the modulators, priced
# from docs/budget/costs.toml; fails when the stages add up to more than 52 minutes on 2 cores
budget: $(VENV)/done
	$(PY) -m gimlet_vref.budget --out docs/budget/table.md

# What the short forms of the block benches need: the loop's time constant, its landing from the
# ideal-amplifier point and the starts of the line holds, from long-form runs at every corner, into
# designs/sky130.loop.toml (committed). Run it after make size changes the block.
loop: all $(VENV)/done
	$(PY) -m gimlet_vref.loop sky130

test: $(VENV)/done
	$(PY) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build

# The dead-start case, run on demand: the start-up patched off in a copy of the committed tree, and the
# release bench at every corner. It is a listed miss (signoff/pending), so CI does not run it.
dead-start: $(VENV)/done
	rm -rf build/dead-start && mkdir -p build/dead-start/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/dead-start
	ln -s ../../venv build/dead-start/build/venv
	cd build/dead-start && patch -p1 < tests/faults/startup_disabled.patch && build/venv/bin/python -m gimlet_vref.netlist sky130 >/dev/null
	cd build/dead-start && for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/vref_sky130.toml release --corner $$corner --schematic --at vdd=1.0 || exit 1; \
	done

