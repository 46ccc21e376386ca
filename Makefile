# cadphlog: make tables (gm/ID tables from kit sweeps), make test (pytest), make signoff,
# make layout (the drawn cells into build/gds), make flow (cph_ctrl through the stock OpenROAD flow),
# make plots (docs/*.png from the last sign-off run), make channel (the whole channel at typical: a table
# of pH against code), make readout-step / readout-law / clamp-full CORNER=ss_cold (the readout's
# own checks, runs/).
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

CORNER ?= tt

.PHONY: all tables layout test signoff channel readout-step readout-law clamp-full digit-delay flow plots clean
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

flow:
	bash flow/run.sh

plots:
	$(PYTHON) docs/plots.py

channel:
	$(PYTHON) -m cadphlog.transfer --corner tt --out build/channel

# A plain deck at a corner: the header the transfer bench writes by hand, then the deck with its
# .lib line and vdd replaced and its paths taken one level further down.
readout-step readout-law clamp-full digit-delay:
	mkdir -p runs/$@_$(CORNER)
	$(PYTHON) -c "from cadphlog import channel; channel.own_header('runs/$@_$(CORNER)', '$(CORNER)')"
	sed -e 's|^\.lib .*|.include header.spice|' -e '/sky130_fd_sc_hd.spice/d' -e '/^\.param vdd=/d' \
	    -e 's|\.\./cells|../../cells|; s|\.\./models|../../models|' benches/$(subst -,_,$@).sp > runs/$@_$(CORNER)/deck.sp
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > runs/$@_$(CORNER)/.spiceinit
	cd runs/$@_$(CORNER) && ngspice -b deck.sp > run.log 2>&1; status=$$?; grep -E '^[a-z_0-9]+ = ' run.log; exit $$status

clean:
	rm -rf build
