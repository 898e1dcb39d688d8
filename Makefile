# ugwideband-padriver — top-level targets.
#   make         hand-analysis report (matching synthesis, plots) -> reports/hand/
#   make test    the test suite (what CI runs)
SHELL := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
JOBS   ?= $(shell nproc)

.PHONY: all hand test venv clean
all: hand

# The venv is (re)built whenever the pinned requirements change.
$(VENV)/.stamp: requirements.txt pyproject.toml
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q --no-deps -e .
	@touch $@
venv: $(VENV)/.stamp

hand: venv
	$(PY) -m padriver report-hand --out reports/hand

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
