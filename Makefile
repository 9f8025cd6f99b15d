# VCO build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vco.toml

.PHONY: all setup test vce run signoff corners gds extracted pictures crossings datasheet clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

vce:
	$(PYTHON) -m vco.npnlist

test: setup
	$(PYTHON) -m vco.npnlist --check
	$(PYTHON) -m pytest -v tests

# main job: the tune bench at the typical corner in both bands
run:
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --samples 0 --at band=0,1 --at vtune=1.2

signoff:
	$(SIGNOFF) run $(CONFIG)

# drawn blocks, from their KLayout scripts
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := vco_core tune_net

gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/$*.py $@

# layout pictures for the README, committed
pictures: gds
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; done

# drawn blocks' extractions with the schematic's devices, for the whole-VCO benches
# Magic lists each of tune_net's 635 fingers as a device, which triples a tune run's CPU time, and
# writes the core's npn13G2 without sw_nqs=1, which leaves out their excess phase at 20 GHz.
# The core is extracted through the crossings configuration, the one that does not name the merged
# netlist itself as the core's extracted view.
extracted: gds
	$(SIGNOFF) extract signoff/tune_net.toml tune_net
	$(PYTHON) -m vco.merge_fingers tune_net build/extracted/tune_net.spice cells/tune_net.sp build/extracted/tune_net.merged.spice
	$(SIGNOFF) extract crossings/vco_crossings.toml vco_core
	$(PYTHON) -m vco.merge_fingers vco_core build/extracted/vco_core.spice cells/vco_core.sp build/extracted/vco_core.merged.spice --devices npn

# block benches and the whole VCO at the crossings of supply, temperature and process, and the band
# edges at a converged time step, outside CI
CORES ?= $(shell nproc)
crossings: extracted
	$(PYTHON) -m vco.crossings --cores $(CORES)

# datasheet and the README's results from the last signoff runs; RUN names the run
datasheet:
	$(PYTHON) -m vco.datasheet --values build/signoff/vco/spec/values.csv \
	  --values build/signoff/vco_core/spec/values.csv --values build/signoff/tune_net/spec/values.csv \
	  --run "$(RUN)" --out doc/datasheet.md --readme README.md

clean:
	rm -rf build .pytest_cache
