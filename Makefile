# Every Python step runs in the project's own virtual environment, which the
# system's python3 creates, so that an externally managed Python (PEP 668) is never
# installed into. Its bin folder leads PATH, so the benches that signoff starts as
# python3 run in it too.
SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python3
PACKAGES := klayout numpy pytest
SIGNOFF ?= signoff
CONFIG := signoff/elliptic_lpf.toml
VIEWS := build/views

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all install tools views gds schematics update test check-guard-ring pytest signoff draw bank-table lpf-table cost-table picture clean

all: install update

# TOOLS
install: $(VENV)/installed
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }

# Debian's python3 has no ensurepip until python3-venv is installed.
$(VENV)/installed:
	@$(SYSTEM_PYTHON) -c "import ensurepip" 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	@$(PYTHON) -c "import klayout.db, numpy, pytest"
	@touch $@

tools:
	@command -v $(SIGNOFF) >/dev/null || { echo "the signoff command is not installed on this machine" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed on this machine" >&2; exit 1; }

# VIEWS
# build/views holds fresh SPICE and LEF views; sign-off holds the committed ones in cells/ and lef/ equal to them.
views:
	rm -rf build/gds $(VIEWS)
	$(PYTHON) -m konbrik.build --cells $(VIEWS)/cells --lef $(VIEWS)/lef --gds build/gds

# only the SPICE views of the blocks without a layout, written into cells/; the kit is not loaded
schematics:
	$(PYTHON) -m konbrik.build --schematics --cells cells

update: views
	rm -f cells/*.spice lef/*.lef
	cp $(VIEWS)/cells/*.spice cells/
	cp $(VIEWS)/lef/*.lef lef/

# CHECKS
test: install tools views check-guard-ring pytest signoff

# every built layout that holds an npn13G2 needs a contacted p+ ring tied to VSS
check-guard-ring:
	$(PYTHON) -m konbrik.checks.guard_ring --all build/gds

pytest:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# SCORE
# random legal sizes of every primitive through DRC, LVS and LEF; a score, not a gate
SEED ?= 1
COUNT ?= 25
# ONLY names one sampler, such as mos_row_cell
ONLY ?=
draw:
	$(PYTHON) tests/draw_sizes.py --seed $(SEED) --count $(COUNT) --folder build/draw $(if $(ONLY),--only $(ONLY))

# DOCUMENTS
# the trim bank's tables in doc/cmim_bank.md, from the bank runs that make test leaves
bank-table:
	$(PYTHON) benches/bank_table.py

# the filter's tables in doc/elliptic_lpf.md, from the bench runs that make test leaves
RUN ?= the last sign-off run
lpf-table:
	$(PYTHON) benches/lpf_table.py --source "$(RUN)"

# run time by bench and the figures of two sign-off runs, such as BEFORE=../old/build/signoff/elliptic_lpf
AFTER ?= build/signoff/elliptic_lpf
BENCHES ?= ac,tran,startup
cost-table:
	@test -n "$(BEFORE)" || { echo "make cost-table needs BEFORE=, the build/signoff/elliptic_lpf folder of the earlier run" >&2; exit 1; }
	$(PYTHON) benches/cost_table.py "$(BEFORE)" "$(AFTER)" --benches $(BENCHES) --source "$(RUN)"

# one cell's layout as a PNG, such as GDS=build/gds/hbt_pair_nx4.gds CELL=hbt_pair_nx4 OUT=build/hbt_pair_nx4.png
WIDTH ?= 800
picture:
	@test -n "$(GDS)" && test -n "$(CELL)" && test -n "$(OUT)" || { echo "make picture needs GDS=, CELL= and OUT=" >&2; exit 1; }
	$(PYTHON) benches/layout_picture.py "$(GDS)" "$(CELL)" "$(OUT)" --width $(WIDTH)

clean:
	rm -rf build spec $(VENV)
