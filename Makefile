# ============================================================================
# Makefile  Odrac cell library: views, tests and sign-off
# ============================================================================

PYTHON   := .venv/bin/python
STAGE    := scripts/stage.sh
CELLS    := tap_1 fill_1 dly2_1 cms_rx_1 cms_wtx_1 cms_otx_1 dlyp4_1
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup views test signoff primitives clean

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

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: setup
	@$(STAGE) "unit tests" $(PYTHON) -m pytest -q tests

signoff: views
	@$(STAGE) "signoff run" signoff run signoff/odrac.toml

primitives: setup
	@$(STAGE) "primitive layouts" $(PYTHON) -m odrac.instances
	@$(STAGE) "signoff primitives" signoff run signoff/primitives.toml

clean:
	rm -rf build
