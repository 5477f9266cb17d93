CONFIG := signoff/camis.toml
PYTHON ?= python3

.PHONY: setup main test signoff gmid plots crossings layout layout-plot flow calibration-cases

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Whole IP at tt: prints the gain and both outputs of three alternating cycles
main: layout
	signoff sim $(CONFIG) cycle --corner tt

test: setup
	$(PYTHON) -m pytest -q -rxX -p no:cacheprovider tests

signoff: layout
	signoff run signoff/camis_core.toml
	signoff run $(CONFIG)

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# matplotlib serves only the plots, so CI does not install it
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "matplotlib>=3.7"
	$(PYTHON) -m tools.plots

# Outside CI: each block's shortest bench and the inl bench at the crossings
crossings: layout
	$(PYTHON) -m tools.crossings

# The core's GDS, its extraction and the extraction with the steering's well junctions,
# which both sign-off configurations simulate
layout: setup
	mkdir -p build/gds
	$(PYTHON) layout/camis_core.py build/gds/camis_core.gds
	signoff extract signoff/camis_core.toml camis_core -D junctions= --out build/signoff/extract
	$(PYTHON) layout/junctions.py build/gds/camis_core_wells.json build/extracted/camis_core.spice build/extracted/camis_core_junctions.spice

# Needs the klayout binary, whose Python has the LayoutView class
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/camis_core.gds -rd png=doc/camis_core_layout.png

# Calibration search through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) benches/flow.py

# The logic bench's corner figures, from the model bench at tt, ss and ff
calibration-cases: layout
	$(PYTHON) tools/calibration_cases.py
