# ------------------------------------------------------------------
# Makefile   views of both kits, unit tests and sign-off
# ------------------------------------------------------------------

KITS      = sky130 sg13g2
BASE      ?= python3
VENV      = build/venv
PYTHON    = $(VENV)/bin/python
INSTALLED = $(VENV)/.installed
PERIPHERY = gc_bias gc_timing gc_rslice gc_rref gc_rstack gc_group gc_wslice gc_wref gc_wstack gc_refcol \
            gc_rowdrv gc_rowdrv_11 gc_rowdrv_5 gc_rowpair gc_rowpair_11 gc_rowpair_5 \
            gc_rowblock gc_rowtime gc_row_19 gc_row_11 gc_row_5 gc_column_15

.PHONY: all views test signoff sweep clean $(KITS)

all: views

# ------------------------------------------------------------------
# tools
# ------------------------------------------------------------------

$(INSTALLED): pyproject.toml
	$(BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------

views: $(KITS)

$(KITS): $(INSTALLED)
	$(PYTHON) -m geomat $@
	$(PYTHON) -m geomat.compiler.lefcheck $@
	$(PYTHON) rules/latchup.py $@ build/$@/gc_core_*.gds build/$@/prim_*.gds $(PERIPHERY:%=build/$@/%.gds)

# ------------------------------------------------------------------
# checks
# ------------------------------------------------------------------

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/geomat_sky130.toml
	signoff run signoff/geomat_sg13g2.toml

# every finger arrangement of the primitives, through DRC and LVS
sweep: $(INSTALLED)
	$(PYTHON) -m geomat.layout.sweep
	signoff run build/sweep/sweep_sky130.toml --only drc,lvs
	signoff run build/sweep/sweep_sg13g2.toml --only drc,lvs

clean:
	rm -rf build
