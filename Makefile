PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := vref_sky130

.PHONY: all netlists build-netlists layout check-layout handsize second-calc test signoff clean

all: build-netlists layout

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $$($(PY) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

# Committed netlists; `make all` writes fresh copies into build/ for the rebuilt check
netlists: $(VENV)/done
	$(PY) -m gimlet_vref.netlist sky130

build-netlists: $(VENV)/done
	$(PY) -m gimlet_vref.netlist sky130 --out build/cells/sky130

layout: $(VENV)/done
	$(PY) -m gimlet_vref.layout.core sky130 build/gds/vref_core.gds

check-layout: layout
	$(PY) -m gimlet_vref.layout.check build/gds/vref_core.gds

handsize: $(VENV)/done
	$(PY) -m gimlet_vref.handsize sky130

second-calc: $(VENV)/done
	$(PY) -m gimlet_vref.second_calc sky130 build/signoff/vref_sky130/spec/values.csv

test: $(VENV)/done
	$(PY) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build
