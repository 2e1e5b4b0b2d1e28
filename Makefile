# SCARF channel

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test layout crossings mismatch records characterise plots clean

# chain bench at the typical corner on the drawn blocks, with each hit's result
sim: layout
	$(SIGNOFF) sim signoff/scarf.toml chain --corner tt --out build/sim
	@echo "== hits of the chain bench (build/sim/spec/chain/tt)"
	@cat build/sim/spec/chain/tt/post.log

# the core layout, every sign-off configuration, then the script tests
test: layout
	$(PYTHON) scripts/run_tests.py

# core, discriminator and bias tree GDS, the core's merged extraction, and their pictures
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@echo "== drawing scarf_core (log in build/layout/draw.log)"
	$(MAGIC) layout/scarf_core.tcl > build/layout/draw.log 2>&1
	@test -s build/layout/scarf_core.gds || { grep -i error build/layout/draw.log; exit 1; }
	@echo "== drawing scarf_disc (log in build/layout/draw_disc.log)"
	$(MAGIC) layout/scarf_disc.tcl > build/layout/draw_disc.log 2>&1
	@test -s build/layout/scarf_disc.gds || { grep -i error build/layout/draw_disc.log; exit 1; }
	$(PYTHON_EXE) layout/core_png.py build/layout/scarf_disc.gds doc/scarf_disc.png
	@echo "== extracting scarf_core (log in build/layout/extract.log)"
	cd build/layout && $(MAGIC) ../../layout/scarf_core_extract.tcl > extract.log 2>&1
	$(PYTHON) layout/core_netlist.py build/layout/scarf_core_merged.spice build/layout/scarf_core_fingers.spice \
		build/layout/scarf_core_flat.ext build/layout/scarf_core_cells.txt \
		build/layout/scarf_core.spice cells/scarf_core.spice cells/scarf_csa.spice cells/scarf_pz.spice
	$(PYTHON_EXE) layout/core_png.py build/layout/scarf_core.gds doc/scarf_core.png
	@echo "== drawing scarf_bias (log in build/layout/bias_draw.log)"
	$(MAGIC) layout/scarf_bias.tcl > build/layout/bias_draw.log 2>&1
	@test -s build/layout/scarf_bias.gds || { grep -i error build/layout/bias_draw.log; exit 1; }
	$(PYTHON_EXE) layout/core_png.py build/layout/scarf_bias.gds doc/scarf_bias.png --height 600

# Record the sweep even when rows fail there, then report the verdict.
crossings mismatch: layout
	mkdir -p build
	$(SIGNOFF) run sweeps/$@.toml > build/$@.log 2>&1; echo $$? > build/$@.status
	tail -n 1 build/$@.log
	$(PYTHON) scripts/sweep_table.py sweeps/$@.toml build/signoff/$@/spec/values.csv \
		--title "SCARF $@ results" --command "make $@" --output doc/$@.rst \
		--netlist "the extracted core, discriminator and bias tree with the schematic shaper"

# Fit the model at tt and ss_hot, then run its long records and full linearity on it.
# The report is written when a corner fails too.
RECORD_CORNERS = tt ss_hot
records: layout
	rm -rf build/records
	for corner in $(RECORD_CORNERS); do \
		$(SIGNOFF) sim signoff/scarf.toml model --corner $$corner --out build/records/$$corner \
			> build/records_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/model_records.py $(foreach corner,$(RECORD_CORNERS),build/records/$(corner)/spec/model/$(corner)) \
		--output doc/records.rst --baseline-csv doc/records_baseline.csv --command "make records"

# datasheet sweeps on the extracted core, written to doc/characterisation*
characterise: layout
	$(PYTHON) scripts/characterise.py

# datasheet figures from the tables in doc/
plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
