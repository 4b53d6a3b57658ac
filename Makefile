PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := vref_sky130

.PHONY: all netlists layout check-layout handsize test signoff clean

all: netlists layout

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

netlists: $(VENV)/done
	$(PY) -m gimlet_vref.netlist sky130

layout: $(VENV)/done
	$(PY) -m gimlet_vref.layout.core sky130 build/gds/vref_core.gds

check-layout: layout
	$(PY) -m gimlet_vref.layout.check build/gds/vref_core.gds

handsize: $(VENV)/done
	$(PY) -m gimlet_vref.handsize sky130

test: $(VENV)/done
	$(PY) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build
