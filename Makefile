# cadphlog: make tables (gm/ID tables from kit sweeps), make test (pytest), make signoff,
# make channel (the whole channel at typical: a table of pH against code).
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all tables test signoff channel clean
all: tables test

tables:
	$(PYTHON) -m cadphlog.tables build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cadphlog.toml

channel:
	$(PYTHON) -m cadphlog.transfer --corner tt --out build/channel

clean:
	rm -rf build
