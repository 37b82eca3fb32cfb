# ============================================================================
# Makefile  Odrac cell library: views, tests and sign-off
# ============================================================================

PYTHON   := .venv/bin/python
STAGE    := scripts/stage.sh
CELLS    := tap_1 fill_1 dly2_1 cms_rx_1 cms_wtx_1 cms_otx_1 dlyp4_1
JOBS     := $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup views lib block test signoff primitives eyes clean

# one signoff run at a time
.NOTPARALLEL: all
all: signoff primitives

setup:
	@$(STAGE) setup scripts/setup.sh

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views: setup
	@$(STAGE) "layout and lef" $(PYTHON) -m odrac.build gds lef --cells $(CELLS)
	@$(STAGE) "pin access" $(PYTHON) -m odrac.views.access build/lef/*.lef
	@$(STAGE) "magic ports" $(PYTHON) -m odrac.views.ports --cells $(CELLS)

# Liberty from ngspice runs on the netlists of signoff extract, one ngspice
# a core; the Verilog takes its delays from the committed typical Liberty.
lib: views
	@$(STAGE) "extraction" signoff extract signoff/odrac.toml $(CELLS)
	@$(STAGE) "characterisation decks" $(PYTHON) -m odrac.char decks --cells $(CELLS)
	@$(STAGE) "characterisation" $(MAKE) -s -j$(JOBS) -f build/char/runs.mk PYTHON=$(PYTHON)
	@$(STAGE) "liberty" $(PYTHON) -m odrac.char lib --cells $(CELLS) --out build/lib
	@$(STAGE) "verilog" $(PYTHON) -m odrac.views.verilog --out build/verilog

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

block: views
	@mkdir -p build/block
	@$(STAGE) "block row" $(PYTHON) -m odrac.row --tcl build/block/row.tcl
	@$(STAGE) "block flow" openroad -exit -no_init -log build/block/flow.log block/flow.tcl
	@$(STAGE) "block stream" $(PYTHON) block/stream.py
	@$(STAGE) "block report" openroad -python -exit odrac/blockreport.py \
		build/block/link16.odb build/block/report.json

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: setup
	@$(STAGE) "unit tests" $(PYTHON) -m pytest -q tests

# the time of each check, the benches and faults among them, goes into
# build/ci_times.txt even when the run fails
signoff: views lib block
	@$(STAGE) "signoff run" signoff run signoff/odrac.toml; status=$$?; \
	$(PYTHON) -m odrac.citimes build/signoff/odrac/report.json --require spec,faults \
		>> build/ci_times.txt || status=1; exit $$status

primitives: setup
	@$(STAGE) "primitive layouts" $(PYTHON) -m odrac.instances
	@$(STAGE) "signoff primitives" signoff run signoff/primitives.toml

# eye diagrams of doc/link.rst from the 1 Gb/s runs of the last signoff run
SPEC  := build/signoff/odrac/spec
EYES  := link/typ_1p20V_25C:kit_typ:1.2 link/slow_1p08V_125C:kit_slow:1.08 \
         link/slow_1p08V_25C:kit_slow25:1.08 link/slow_1p08V_m40C:kit_slowm40:1.08 \
         link/fast_1p32V_m40C:kit_fast:1.32 \
         link_doc/typ_1p20V_25C:doc_typ:1.2 link_doc/slow_1p08V_125C:doc_slow:1.08 \
         link_doc/fast_1p32V_m40C:doc_fast:1.32
FIRST  = $(shell $(PYTHON) -c "from odrac.bench import link; print(link.levels(1e-9, True)[1])")
eyes:
	@first=$(FIRST); for eye in $(EYES); do \
		set -- $$(echo $$eye | tr : ' '); \
		$(PYTHON) -m odrac.bench.eyeplot $(SPEC)/$$1/lane/waves.txt doc/link/eye_$$2.png \
			--rate 1 --first $$first --vdd $$3 --title "$$1, 1 Gb/s" || exit 1; \
	done

clean:
	rm -rf build
