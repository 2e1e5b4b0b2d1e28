# SCARF channel

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: sim test crossings mismatch clean

# chain bench at the typical corner
sim:
	$(SIGNOFF) sim signoff/scarf.toml chain --corner tt

# every sign-off configuration, then the measurement script tests
test:
	$(PYTHON) scripts/run_tests.py

# Record the sweep even when rows fail there, then report the verdict.
crossings:
	mkdir -p build
	$(SIGNOFF) run sweeps/crossings.toml > build/crossings.log 2>&1; echo $$? > build/crossings.status
	tail -n 1 build/crossings.log
	$(PYTHON) scripts/sweep_table.py sweeps/crossings.toml build/signoff/crossings/spec/values.csv \
		--title "SCARF crossing results" --command "make crossings" --output doc/crossings.rst

mismatch:
	mkdir -p build
	$(SIGNOFF) run sweeps/mismatch.toml > build/mismatch.log 2>&1; echo $$? > build/mismatch.status
	tail -n 1 build/mismatch.log
	$(PYTHON) scripts/sweep_table.py sweeps/mismatch.toml build/signoff/mismatch/spec/values.csv \
		--title "SCARF mismatch results" --command "make mismatch" --output doc/mismatch.rst

clean:
	rm -rf build
