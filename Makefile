# bhima-boost build, simulation and test entry points

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota bias booster scnet clkdrv
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: build netlists seq layout png sim test unit signoff crossings datasheet record clean
.DELETE_ON_ERROR:

build: netlists seq layout

netlists: $(NETLISTS)

# xschem reports a missing symbol only inside the netlist, so the check script fails the build on it.
# It runs with a HOME of its own, because batch runs fail where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch tools/check_netlist.py
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	python3 tools/check_netlist.py $@

seq: build/seq/seq.spice

layout: build/layout/ota.gds build/layout/booster.gds

# Magic writes the GDS from the kit's device generators; it runs in build/layout so that nothing lands in the tree.
build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/ota.tcl > ota.log 2>&1 < /dev/null
	@grep -q "layout written" build/layout/ota.log || { tail -20 build/layout/ota.log; exit 1; }

build/layout/booster.gds: layout/booster.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/booster.tcl > booster.log 2>&1 < /dev/null
	@grep -q "layout written" build/layout/booster.log || { tail -20 build/layout/booster.log; exit 1; }

# The pictures of the layouts are committed, so they are drawn on request and not in the build
png: build/layout/ota.gds build/layout/booster.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/ota.gds doc/ota_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
	$(PYTHON_EXE) layout/png.py build/layout/booster.gds doc/booster_layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp 420 1300

# The datasheet's plots come from the data files of a signoff run, CI's own by default.
# No plotting library is installed, so the target installs one into a virtual environment under build/.
RUNS ?= build/signoff
VENV := build/venv
PLOT_PACKAGES := matplotlib==3.11.2 numpy==2.4.6

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PLOT_PACKAGES)
	touch $@

datasheet: $(VENV)/installed doc/plots.py
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python doc/plots.py $(RUNS)/bhima/spec doc

build/seq/seq.spice: rtl/seq.sv synth/seq.ys synth/seq_spice.py
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -s synth/seq.ys
	python3 synth/seq_spice.py build/seq/seq_synth.v > $@

sim: build
	signoff sim signoff/bhima.toml top --corner tt

unit:
	python3 -m unittest discover -s tests -t . -v

# Every configuration runs even after one fails, so that a run reports them all, and each prints its wall time
signoff: build
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); signoff run $$config || status=1; \
		echo "$$config ran for $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: build signoff unit

# Each block's shortest bench at the crossings of the supply, temperature and process ranges, two corners at a time.
# Its configuration lives outside signoff/, so CI never runs it. A bench that fails is recorded and the next one runs.
CROSSING_CORNERS := ss_cold_low_passives,ff_hot_low_supply,ff_cold_high_supply
CROSSING_BENCHES := ota_dc boost top

crossings: build
	@mkdir -p build/crossings
	@rm -f build/crossings/results.md
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1; \
		status=$$?; \
		{ echo "## $$bench"; echo; cat build/crossings/$$bench/spec/table.md; echo; echo '```'; \
		  cat build/crossings/$$bench.log; echo "exit status $$status"; echo '```'; echo; } >> build/crossings/results.md; \
		for run in build/crossings/$$bench/spec/$$bench/*/; do \
			{ echo "### $$bench at $$(basename $$run)"; echo; echo '```'; \
			  grep -E '^[A-Za-z0-9_]+ *= ' $$run/run.log; cat $$run/post.log 2>/dev/null; echo '```'; echo; \
			} >> build/crossings/results.md; \
		done; \
	done
	@echo "The crossings are in build/crossings/results.md"

# Long record on the model alone, outside CI, with its tt parameters. The transistors' time a cycle is the top deck's
# wall time in the model bench at tt (TOP_DECK_SECONDS, see the model's results in the README), over the 16.1 PHI
# periods that the deck simulates. The model's linear steps are long here, which moves no sample.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RECORD_CYCLES := 50000
TOP_DECK_SECONDS := 435
TOP_DECK_CYCLES := 16.1

record:
	@mkdir -p build/record
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/record/record.vvp \
		-Pbhima_model_record_tb.random_cycles=$(RECORD_CYCLES) -Pbhima_model_record_tb.sine_cycles=$(RECORD_CYCLES) \
		'-DBHIMA_MODEL_PARAMETERS=.linear_step_s(10e-9)' $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		rtl/seq.sv model/bhima_model.sv model/bhima_clocks.sv model/record_tb.sv > build/record/compile.log 2>&1
	@cd build/record && start=$$(date +%s.%N) && vvp -n record.vvp > record.log && stop=$$(date +%s.%N) && \
		awk -v start=$$start -v stop=$$stop -v cycles=$$(( 2 * $(RECORD_CYCLES) )) \
			-v spice=$(TOP_DECK_SECONDS) -v spice_cycles=$(TOP_DECK_CYCLES) 'BEGIN { \
			rate = cycles / (stop - start); \
			printf "model_seconds = %.1f\nmodel_cycles_per_second = %.1f\n", stop - start, rate; \
			printf "spice_seconds_per_cycle = %.2f\nspeed_ratio = %.0f\n", spice / spice_cycles, rate * spice / spice_cycles }' \
			>> summary.txt
	@cat build/record/summary.txt
	@echo "Each sample is in build/record/samples.dat"

clean:
	rm -rf build
