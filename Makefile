# cadphlog: make tables (gm/ID tables from kit sweeps), make test (pytest), make signoff,
# make layout (the drawn cells into build/gds), make channel (the whole channel at typical).
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all tables layout test signoff channel clean
all: tables layout test

tables:
	$(PYTHON) -m cadphlog.tables build/tables

layout:
	$(PYTHON) layout/cph_layout.py build/gds

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/cph_stage.toml
	signoff run signoff/cadphlog.toml

channel:
	$(PYTHON) -m cadphlog.transfer --corner tt --out build/channel

clean:
	rm -rf build
