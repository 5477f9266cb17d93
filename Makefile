CONFIG := signoff/camis.toml
PYTHON ?= python3

.PHONY: setup main test signoff gmid plots crossings

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Whole IP at tt: prints the gain and both outputs of three alternating cycles
main: setup
	signoff sim $(CONFIG) cycle --corner tt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	signoff run $(CONFIG)

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

plots: setup
	$(PYTHON) -m tools.plots

# Outside CI: each block's shortest bench and the inl bench at the crossings
crossings: setup
	$(PYTHON) -m tools.crossings
