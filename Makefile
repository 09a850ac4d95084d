# itwin build targets

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
ITWIN ?= $(VENV_PYTHON) -m itwin.cli

# signoff's fault check runs python3, which must be the one of the virtual environment
SIGNOFF := PATH="$(abspath $(VENV))/bin:$$PATH" signoff

.PHONY: install venv netlists sample audit test signoff verify verify-sample paths paths-sample map

# make the virtual environment once, and again when the pins or the package change
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV_PYTHON) -m pip install -q -r requirements.txt -e .
	touch $@

install: venv

netlists:
	signoff extract signoff/itwin.toml --to build/extracted

# the cell that signoff's rebuilt check compares with the committed one, Liberty path only: one pin
# at one corner, because two corners took CI past 60 minutes on two cores (finding 37)
sample: venv netlists
	$(ITWIN) characterise --cells dfrtp_4 --corners tt_025C_1v80 --jobs 1 --workers 2 --build build/ci \
	    --lib build/lib

# the whole flow; the audit reads the pairs that the study writes, and runs even when a study figure is unmet
audit: venv netlists
	$(ITWIN) characterise --study
	$(ITWIN) verify --split
	$(ITWIN) paths
	$(MAKE) sample
	$(SIGNOFF) run signoff/itwin.toml
	$(ITWIN) study; status=$$?; $(ITWIN) audit && exit $$status

test: venv
	$(VENV_PYTHON) -m pytest -q

# the counter of synth/ mapped with Yosys onto each merged library, and simulated against its source
map: venv
	$(ITWIN) map

signoff: venv
	$(SIGNOFF) run signoff/itwin.toml

# the unseen-skew sample of every committed library, at the study point of each table
verify-sample: venv netlists
	$(ITWIN) verify --sample --jobs 2 --build build/ci
	$(ITWIN) verify --sample --jobs 2 --build build/ci-rebuilt --lib build/lib --corners tt_025C_1v80 \
	    --cells dfrtp_4

# every written constraint against a fresh sweep, reports/CORNER/verify.md
verify: venv netlists
	$(ITWIN) verify

# a register-to-register path of each corner, OpenSTA on the committed library against ngspice
paths: venv netlists
	$(ITWIN) paths

# the same path on the rebuilt tt library, and at the study point of the committed ff and ss libraries,
# as .ci/run does
paths-sample: venv netlists
	$(ITWIN) paths --cells dfrtp_4 --corners tt_025C_1v80 --jobs 2 --build build/ci-rebuilt --lib build/lib \
	    --reports build/ci-rebuilt/reports
	$(ITWIN) paths --corners ff_n40C_1v95 ss_100C_1v60 --study-point --jobs 2 --build build/ci \
	    --reports build/ci/reports
