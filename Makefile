PYTHON ?= python3
CONFIG := signoff/vasbq.toml

.PHONY: all setup gmid caps check-caps response filtrim logic signoff crossings dacseeds test plots datasheet clean

all: setup gmid check-caps

# PYTHON PACKAGES
# The kit, ngspice, KLayout, Magic and signoff are the machine's; the Python packages are ours.
setup: build/setup.stamp

build/setup.stamp:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk
	mkdir -p build && touch $@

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
# The filter runs on the drawn cells' extracted netlists, so they are built first.
response: extracted
	signoff sim $(CONFIG) response --corner tt

# FILTER TRIM ON THE CLOCKED FILTER
filtrim: extracted
	signoff sim $(CONFIG) filtrim --corner tt

# CLOCK GENERATOR MODEL
logic:
	$(PYTHON) -m measure.logic

signoff: all extracted
	signoff run $(CONFIG)

# CROSSINGS OF THE SPECIFICATION'S RANGES
# A sweep outside CI, recorded in doc/crossings.md.
crossings: extracted
	signoff run -j 2 sweeps/crossings.toml

# TRIM DAC UNDER MISMATCH
# Seeds 1 to 30 at the trim rows' three corners, outside CI, recorded in the DAC reference notes.
JOBS ?= 8
dacseeds: extracted
	signoff run -j $(JOBS) sweeps/dac_seeds/dac_seeds.toml
	$(PYTHON) sweeps/dac_seeds/summary.py build/signoff/dac_seeds

test: setup
	$(PYTHON) -m pytest -q tests

plots: gmid
	$(PYTHON) gmid/plot.py

# DATASHEET
# From a finished sign-off run, e.g. make datasheet RUN=../clone/build/signoff NAME="clean-clone CI"
RUN ?= build/signoff
NAME ?= sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN) --name "$(NAME)"

clean:
	rm -rf build

# LAYOUT
# The kit's PCells are drawn by KLayout, one after another, inside each layout script.
.PHONY: gds extracted layout-png rules klvs

DRAWN := ota cmfb bias trimdac

gds: $(DRAWN:%=build/gds/%.gds)

# With an extracted key set, signoff extract copies the merged netlist, so the bias cell's and the
# DAC's configurations are told to take Magic's (-D merged=).
extracted: gds
	signoff extract signoff/ota.toml ota
	$(PYTHON) tools/fingers.py build/extracted/ota.spice build/merged/ota.spice
	signoff extract signoff/bias.toml bias -D merged=
	$(PYTHON) tools/fingers.py build/extracted/bias.spice build/merged/bias.spice
	signoff extract signoff/trimdac.toml trimdac -D merged=
	$(PYTHON) tools/fingers.py build/extracted/trimdac.spice build/merged/trimdac.spice

build/gds/%.gds: layout/%.py layout/draw.py layout/pcells.py build/setup.stamp
	$(PYTHON) layout/$*.py $@

layout-png: gds
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

rules: gds
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)


klvs: gds
	status=0; for cell in $(DRAWN); do $(PYTHON) layout/klvs.py $$cell || status=1; done; exit $$status
