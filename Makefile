# ----------------------------------------------------------------------------
# Makefile    Design tables, settings table, tests and sign-off
# ----------------------------------------------------------------------------

VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK  := ihp-sg13g2

.PHONY: all setup tables table test signoff pending

all: tables table

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest matplotlib gdstk
	touch $@

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
tables: setup
	$(PYTHON) design/tables.py

table: setup
	$(PYTHON) design/table.py
	$(PYTHON) doc/plot_passband.py

# ----------------------------------------------------------------------------
# Verification
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pirf.toml

signoff: setup
	signoff run signoff/pirf.toml

pending:
	@cat signoff/pending
