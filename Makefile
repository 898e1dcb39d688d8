# ugwideband-padriver — top-level targets.
#   make         everything, long forms: hand analysis, the chain and every bench -> reports/
#   make test    the test suite (what CI runs: the short form of each bench)
#   make help    the single targets
SHELL := /bin/bash
# every bench runs even when an earlier one reports failing rows; make still exits non-zero
MAKEFLAGS += --keep-going
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
JOBS   ?= $(shell nproc)

N      ?= 100

.PHONY: all help hand dc loadpull ampm chain harmonic two-tone mc speedup qsens postlayout test venv clean
all: hand dc loadpull ampm two-tone chain harmonic mc

help:
	@echo "make hand      hand analysis: TMN synthesis, cascade, centre tap -> reports/hand"
	@echo "make dc        bias core and replica over corners and temperature -> reports/bias"
	@echo "make loadpull  stage load-pull at 2/4/6 GHz, tt/ff/ss, and power sweep -> reports/loadpull"
	@echo "make ampm      C-V, C_in vs drive, AM-AM/AM-PM against bias (stage and chain) -> reports/ampm"
	@echo "make chain     the chain: DC, S-parameters, stability, large signal -> reports/chain"
	@echo "make harmonic  chain Psat/PAE with and without the 2nd-harmonic termination -> reports/harmonic_termination"
	@echo "make two-tone  IM3 against spacing and drive on the chain -> reports/two_tone"
	@echo "make mc N=100  fixed-seed mismatch Monte Carlo, HD2 at the centre tap -> reports/mc"
	@echo "make speedup   CI-short workload on 1 core and on all cores -> reports/mc/speedup.json"
	@echo "make qsens     study: the open rows against winding Q (design unchanged) -> reports/chain/q_sensitivity.*"
	@echo "make postlayout output stage, schematic vs extracted (full size, tt/ff/ss) -> reports/postlayout"
	@echo "make test      the test suite (CI)"

# The venv is (re)built whenever the pinned requirements change.
$(VENV)/.stamp: requirements.txt pyproject.toml
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q --no-deps -e .
	@touch $@
venv: $(VENV)/.stamp

hand: venv
	$(PY) -m padriver report-hand --out reports/hand

dc: venv
	$(PY) -m padriver.benches.dc_bias

loadpull: venv
	$(PY) -m padriver.benches.loadpull --long
	$(PY) -m padriver.benches.power_sweep

ampm: venv
	$(PY) -m padriver.benches.ampm_bias --long
	$(PY) -m padriver.benches.chain_ampm --long

harmonic: venv
	$(PY) -m padriver.benches.harmonic_termination --long

chain: venv
	$(PY) -m padriver.flows.chain_report

two-tone: venv
	$(PY) -m padriver.benches.two_tone --long --dut chain

mc: venv
	$(PY) -m padriver.benches.montecarlo --n $(N) --dut chain --periods 100

speedup: venv
	$(PY) scripts/bench_speedup.py

# a study, not a bench: what winding Q the gain/Psat/PAE rows need (not part of `make`)
qsens: venv
	$(PY) -m padriver.flows.q_sensitivity

# the output stage's bench on the schematic and on the signoff flow's extraction of the full
# size (build/signoff/full/pa_output_stage/pex/pa_output_stage_pex.sp must exist)
postlayout: venv
	$(PY) -m padriver.benches.postlayout --size full --corners tt,ff,ss --long --out reports/postlayout

# pytest (unit tests and the short form of every bench), then the spec gate: the chain's
# two-tone and 30-sample Monte Carlo short forms and the whole table at CI's corners
test: venv
	$(PY) -m pytest -q
	$(PY) -m padriver.flows.ci_check

clean:
	rm -rf build
