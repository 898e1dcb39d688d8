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

.PHONY: all help hand dc loadpull ampm chain budget harmonic two-tone mc speedup qsens layout drc lvs pex \
	postlayout reduction signoff test venv clean
all: hand dc loadpull ampm two-tone chain harmonic mc signoff

help:
	@echo "make hand      hand analysis: TMN synthesis, cascade, centre tap -> reports/hand"
	@echo "make dc        bias core and replica over corners and temperature -> reports/bias"
	@echo "make loadpull  stage load-pull at 2/4/6 GHz, tt/ff/ss, and power sweep -> reports/loadpull"
	@echo "make ampm      C-V, C_in vs drive, AM-AM/AM-PM against bias (stage and chain) -> reports/ampm"
	@echo "make chain     the chain: DC, S-parameters, stability, large signal -> reports/chain"
	@echo "make budget    where the power goes: chain power budget at tt, 2/4/6 GHz, each at the long form's PAE peak -> reports/chain/power_budget_*"
	@echo "make harmonic  chain Psat/PAE with and without the 2nd-harmonic termination -> reports/harmonic_termination"
	@echo "make two-tone  IM3 against spacing and drive on the chain -> reports/two_tone"
	@echo "make mc N=100  fixed-seed mismatch Monte Carlo, HD2 at the centre tap -> reports/mc"
	@echo "make speedup   CI-short workload on 1 core and on all cores -> reports/mc/speedup.json"
	@echo "make qsens     study: the open rows against winding Q (design unchanged) -> reports/chain/q_sensitivity.*"
	@echo "make layout    output-stage layout (ring assertion included), sizes ci and full -> build/layout/<size>"
	@echo "make drc / lvs / pex   the kit's DRC and LVS, klayout-pex extraction -> build/signoff/<size>"
	@echo "make postlayout output stage, schematic vs extracted (full size tt/ff/ss, ci size tt)"
	@echo "make reduction the reduced extraction against TICER's netlist, every figure at tt"
	@echo "make signoff   all of the above (but reduction) and the report -> reports/signoff"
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

# the chain's power budget per block at tt, 2/4/6 GHz, each at the drive of the PAE peak that
# the long form (make chain, reports/chain/curves.csv) measured
budget: venv
	@for f in 2e9 4e9 6e9; do $(PY) -m padriver.benches.power_budget --corner tt --f $$f \
	  --peak-pae reports/chain/curves.csv --out "reports/chain/power_budget_<tag>.json" || exit 1; done

# a study, not a bench: what winding Q the gain/Psat/PAE rows need (not part of `make`)
qsens: venv
	$(PY) -m padriver.flows.q_sensitivity

# Sign-off of the output stage at both sizes (CI runs the ci size in the tests).  Each step
# fails loudly: a missing kit, tool or report is an error (exit 2), a violation or mismatch a
# failed verdict (exit 1).  Run folders and extracted netlists stay under build/.
SIZES  ?= ci full
CELL   := pa_output_stage
layout: venv
	@for s in $(SIZES); do \
	  $(PY) -m padriver.layout.output_stage --size $$s --out build/layout/$$s/ \
	    --png reports/signoff/$(CELL)_$$s.png || exit 1; done

drc lvs pex balance: layout
	@for s in $(SIZES); do $(PY) -m padriver.flows.signoff $@ --cell $(CELL) --size $$s || exit 1; done

# the output stage's bench on the schematic and on the extraction, per size: the full size at
# the three device corners, the ci size at tt (what CI runs); then the post-layout rows held
# against the table at those corners.  The full size sweeps the drive in 3 dB steps like the
# ci size (docs/signoff.md: run time)
define run_postlayout
for s in $(SIZES); do \
  case $$s in full) args="--corners tt,ff,ss";; *) args="--corners tt";; esac; \
  $(PY) -m padriver.benches.postlayout --size $$s $$args \
    --out reports/signoff/postlayout_$$s || exit 1; done
endef
define check_postlayout
for s in $(SIZES); do \
  case $$s in full) args="--corner tt --corner ff --corner ss";; *) args="--corner tt";; esac; \
  $(PY) -m padriver check reports/signoff/postlayout_$$s --bench postlayout $$args \
    --open-failures spec/open_failures.json || exit 1; done
endef
postlayout: venv
	$(run_postlayout)
	$(check_postlayout)

# the reduction after TICER (signoff/reduce.py) held on every figure of the bench at tt: the
# reduced extraction (its runs reused from `make postlayout`) against TICER's netlist, per
# size -> reports/signoff/postlayout_<size>/reduction_table.md.  CI holds the ci size
# (tests/test_postlayout.py); the full size's TICER transients take ~3x the reduced ones'
reduction: venv
	@for s in $(SIZES); do \
	  $(PY) -m padriver.benches.postlayout --size $$s --corners tt --reduction-check \
	    --out reports/signoff/postlayout_$$s || exit 1; done

# everything at once; the report (reports/signoff/README.md, signoff.json) is written even when
# a step fails, so that it shows which
signoff: layout
	@rc=0; for s in $(SIZES); do \
	  $(PY) -m padriver.flows.signoff all --cell $(CELL) --size $$s || rc=1; done; \
	  if [ $$rc -eq 0 ]; then ( $(run_postlayout) ) || rc=1; fi; \
	  if [ $$rc -eq 0 ]; then ( $(check_postlayout) ) || rc=1; fi; \
	  $(PY) -m padriver.flows.signoff report --cell $(CELL) --out reports/signoff || rc=1; \
	  exit $$rc

# The unmet list is printed at the end of every run, pass or fail.
test: venv
	@rc=0; $(PY) -m pytest -q || rc=$$?; \
	  [ $$rc -ne 0 ] || $(PY) -m padriver.flows.ci_check || rc=$$?; \
	  $(PY) -m padriver.spec.unmet || rc=$$?; \
	  exit $$rc

clean:
	rm -rf build
