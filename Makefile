# itwin build targets

PYTHON ?= python3
ITWIN ?= $(PYTHON) -m itwin.cli

.PHONY: install netlists audit test signoff

install:
	$(PYTHON) -m pip install -e .

netlists:
	signoff extract signoff/itwin.toml --to build/extracted

audit: netlists
	$(ITWIN) characterise --study
	signoff run signoff/itwin.toml
	$(ITWIN) study

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/itwin.toml
