# dowlq: make qbpf is the main job, make test the tests. Each step is a target with real files.
# Spiral geometry of the tank: the one `dowlq ind` rated and wrote into models/spiral.lib.
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
DOWLQ    := $(VENV)/bin/dowlq
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: qbpf venv test lock models spiral-layout extract signoff clean

qbpf: signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

test: venv
	$(PY) -m pytest -q

# Developers only: copies the specification's lock in. CI never calls it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
