# SCARF channel

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: sim test clean

# chain bench at the typical corner
sim:
	$(SIGNOFF) sim signoff/scarf.toml chain --corner tt

# every sign-off configuration, then the measurement script tests
test:
	$(PYTHON) scripts/run_tests.py

clean:
	rm -rf build
