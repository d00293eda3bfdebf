PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/elliptic_lpf.toml
VIEWS := build/views

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all install views gds schematics update test check-guard-ring pytest signoff draw bank-table lpf-table picture clean

all: install update

# TOOLS
install:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "the signoff command is not installed on this machine" >&2; exit 1; }
	@$(PYTHON) -c "import klayout.db, numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout numpy pytest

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
test: install views check-guard-ring pytest signoff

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

# one cell's layout as a PNG, such as GDS=build/gds/hbt_pair_nx4.gds CELL=hbt_pair_nx4 OUT=build/hbt_pair_nx4.png
WIDTH ?= 800
picture:
	@test -n "$(GDS)" && test -n "$(CELL)" && test -n "$(OUT)" || { echo "make picture needs GDS=, CELL= and OUT=" >&2; exit 1; }
	$(PYTHON) benches/layout_picture.py "$(GDS)" "$(CELL)" "$(OUT)" --width $(WIDTH)

clean:
	rm -rf build spec
