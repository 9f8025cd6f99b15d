# VCO build and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vco.toml

.PHONY: all setup test vce run signoff corners clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

vce:
	$(PYTHON) -m vco.npnlist

test:
	$(PYTHON) -m vco.npnlist --check
	$(PYTHON) -m pytest -v tests

# main job: the tune bench at the typical corner in both bands
run:
	$(PYTHON) -m vco.mainjob

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build .pytest_cache
