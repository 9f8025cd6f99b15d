# VCO build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vco.toml

.PHONY: all setup test vce run signoff corners clean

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

clean:
	rm -rf build .pytest_cache
