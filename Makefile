PYTHON ?= python3
CONFIG := signoff/vasbq.toml

.PHONY: all gmid caps check-caps response filtrim signoff test plots clean

all: gmid check-caps

# GM/ID TABLES
gmid: build/gmid/tables.npz

build/gmid/tables.npz: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --temps=-40,27,125

# CAPACITOR SIZES
caps:
	$(PYTHON) tools/capsizes.py > netlists/capsizes.inc

check-caps:
	$(PYTHON) tools/capsizes.py | diff -u netlists/capsizes.inc -

# WHOLE FILTER AT TYPICAL
response:
	signoff sim $(CONFIG) response --corner tt

# FILTER TRIM ON THE CLOCKED FILTER
# About 1370 clocks at 6 to 9 s a clock, 2 to 3.5 hours of one core a sample, so it stays out of CI.
filtrim:
	signoff sim long/filtrim.toml filtrim --corner tt

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

plots: gmid
	$(PYTHON) gmid/plot.py

clean:
	rm -rf build
