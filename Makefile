# Trimmed 2.4 GHz LNA

PYTHON ?= python3
CONFIG := signoff/lna.toml
CONFIGS := signoff/lna.toml signoff/lna_core.toml signoff/lna_bias.toml signoff/lna_sf.toml signoff/lna_macro.toml
BENCHES := s_params noise power_up pd_current function trim linearity
LEAVES := lna_core lna_bias lna_sf
BLOCKS := $(LEAVES) lna_macro
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout layout-png wiring current-density antenna typical test unit model-check signoff two-tone datasheet datasheet-plots lx-sweep crossings mismatch-split noise-budget clean

all: layout typical

# Drawn blocks, GDS from the Magic scripts, and the macro's LEF abstract
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/lna_macro.lef

# The macro reads the leaves' GDS
build/layout/lna_macro.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.lef
	@echo "== layout of $*"
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# The macro's script writes the LEF in the same Magic run, from the drawn cell and its port labels
build/layout/lna_macro.lef: build/layout/lna_macro.gds
	@test -s $@ || { tail -n 20 build/layout/lna_macro.log; echo "layout: $@ was not written"; exit 1; }

# Pictures of the drawn blocks for the documents, outside CI
layout-png: layout
	for block in $(BLOCKS); do \
	  klayout -zz -r doc/plot_layout.py -rd gds=build/layout/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

.PRECIOUS: build/extracted/%.spice

# Macro wiring for each leaf's own configuration, from the extracted macro less the leaf
wiring: $(LEAVES:%=build/wiring/%.spice)

build/extracted/%.spice: build/layout/%.gds
	signoff extract signoff/$*.toml $* > build/layout/$*_extract.log 2>&1 || { cat build/layout/$*_extract.log; exit 1; }

build/wiring/%.spice: build/extracted/lna_macro.spice build/extracted/%.spice benches/wiring.py
	$(PYTHON) benches/wiring.py $* build/extracted/lna_macro.spice build/extracted/$*.spice $@

# Current density of the drawn paths, from the branch currents at every corner
DENSITY_CORNERS := tt ss_hot ss_cold ff_cold
# The corners run side by side, one thread each, and any that fails stops the target.
current-density: $(BLOCKS:%=build/layout/%.gds)
	@mkdir -p build/currents
	@for corner in $(DENSITY_CORNERS); do echo $$corner; done | \
	  xargs -P 4 -I CORNER sh -c 'echo "== branch_currents at CORNER"; \
	    signoff sim benches/design/currents.toml branch_currents --corner CORNER --schematic -j 1 --out build/currents/CORNER \
	      > build/currents/CORNER.log 2>&1 || { cat build/currents/CORNER.log; exit 255; }'
	$(PYTHON) benches/current_density.py build/currents

# Antenna check of every drawn cell and of the macro, beside a copy of the project with a planted fault
# Magic runs once for each, side by side. The copy is patched, rebuilt and checked in a
# temporary folder, and its report must show exactly the violation that the patch leaves.
ANTENNA_FAULT := tests/faults/lna_bias_trim0_antenna_diode.patch
ANTENNA_FAULT_SAYS := antenna: lna_bias has 1 violation
antenna: $(BLOCKS:%=build/layout/%.gds)
	@rm -rf build/antenna && mkdir -p build/antenna/fault
	@echo "== planted fault $(ANTENNA_FAULT) in a copy"
	@copy=$$(mktemp -d) && trap 'rm -rf "$$copy"' EXIT && \
	  tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C "$$copy" && \
	  patch -s -p1 -d "$$copy" < $(ANTENNA_FAULT) && \
	  $(MAKE) -s -C "$$copy" build/layout/lna_bias.gds > build/antenna/fault/layout.log 2>&1 && \
	  cp "$$copy/build/layout/lna_bias.gds" build/antenna/fault/lna_bias.gds || \
	  { cat build/antenna/fault/layout.log; echo "antenna: the planted fault could not be built"; exit 1; }
	@{ for block in $(BLOCKS); do echo $$block build/layout/$$block.gds build/antenna; done; \
	   echo lna_bias build/antenna/fault/lna_bias.gds build/antenna/fault; } | \
	  xargs -P 5 -L 1 sh -c 'echo "== antennacheck of $$0 from $$1"; mkdir -p $$2/$$0 && cd $$2/$$0 && \
	    ANTENNA_CELL=$$0 ANTENNA_GDS=$(CURDIR)/$$1 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/antenna.tcl \
	      > ../$$0.log 2> ../$$0.err < /dev/null || { tail -n 5 ../$$0.log; echo "antenna: Magic failed on $$0"; exit 255; }'
	$(PYTHON) benches/antenna.py build/antenna $(BLOCKS)
	@echo "== planted fault must be reported"
	@$(PYTHON) benches/antenna.py build/antenna/fault lna_bias; status=$$?; \
	  test $$status -eq 1 && grep -qx "$(ANTENNA_FAULT_SAYS)" build/antenna/fault/report.txt || \
	  { echo "antenna: the planted fault gave exit code $$status and not '$(ANTENNA_FAULT_SAYS)'"; exit 1; }
	@echo "antenna: planted fault reported"

# Typical corner, every bench, then the table of rows
typical: layout wiring
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/typical_$$bench.log 2>&1 || { cat build/typical_$$bench.log; exit 1; }; \
	  grep '^row' build/typical_$$bench.log; \
	done

test: unit model-check current-density antenna signoff

unit:
	$(PYTHON) -m pytest -v tests

# Model testbench at its defaults, then with a higher gain, an expanding a3, another code and
# another load code and step
model-check:
	@mkdir -p build/model
	iverilog -g2012 -s lna_tb -o build/model/default.vvp model/lna.sv model/lna_tb.sv
	iverilog -g2012 -s lna_tb -P lna_tb.GAIN_REF=8.0 -P lna_tb.A3=+250.0 -P lna_tb.CODE=12 -P lna_tb.HELD_CODE=3 \
	  -P lna_tb.LOAD_CODE=22 -P lna_tb.LOAD_STEP=0.03 -o build/model/second.vvp model/lna.sv model/lna_tb.sv
	@for run in default second; do \
	  echo "== model testbench, $$run"; \
	  (cd build/model && vvp -n $$run.vvp > $$run.log 2>&1) || { cat build/model/$$run.log; exit 1; }; \
	  grep -q '^model check passed' build/model/$$run.log || { cat build/model/$$run.log; exit 1; }; \
	  grep -v 'finish called' build/model/$$run.log; \
	done

# Every configuration runs whole, and a failure of one still lets the others run
signoff: layout wiring
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Datasheet plots and table from the last sign-off runs and the bias sweeps, outside CI
# make signoff makes the sign-off runs beforehand.
DATASHEET_CORNERS := tt ss_hot ss_cold ff_cold
datasheet: datasheet-plots
	$(PYTHON) doc/datasheet_table.py doc/datasheet_table.rst $(CONFIGS)

datasheet-plots:
	@mkdir -p build/datasheet
	@for corner in $(DATASHEET_CORNERS); do \
	  echo "== bias_sweep at $$corner"; \
	  signoff sim benches/design/datasheet.toml bias_sweep --corner $$corner -j 1 --out build/datasheet/bias_sweep_$$corner \
	    > build/datasheet/bias_sweep_$$corner.log 2>&1 || { cat build/datasheet/bias_sweep_$$corner.log; exit 1; }; \
	done
	$(PYTHON) doc/plot_datasheet.py

# Two-tone IIP3 on the schematic against the model, outside CI
CORNER ?= ss_cold
two-tone:
	signoff sim $(CONFIG) linearity --corner $(CORNER) --out build/two_tone/$(CORNER)
	$(PYTHON) benches/design/two_tone.py build/two_tone/$(CORNER)/spec/linearity/$(CORNER)

# Lx sweep at tt, outside CI
lx-sweep:
	mkdir -p build/lx_sweep
	printf '%s\n' '* tt' '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	  '.include ../../ip/coil.spice' '.temp 27' > build/lx_sweep/header.spice
	cp benches/design/spiceinit build/lx_sweep/.spiceinit
	cd build/lx_sweep && ngspice -b ../../benches/design/lx_sweep.sp | tee lx_sweep.log
	cp build/lx_sweep/lx_sweep.csv doc/lx_sweep.csv
	$(PYTHON) doc/plot_lx_sweep.py build/lx_sweep/lx_sweep.csv doc/lx_sweep.png

# Crossings of the corners, outside CI, two runs at a time
# A run that fails stops the target only after every run, once doc/crossings.rst is written.
CROSSINGS := ss_cold_plow ss_hot_plow ff_hot_plow ff_hot_phigh ff_cold_phigh
CROSSING_BENCHES := s_params noise trim power_up function
CROSSING_RUNS ?= 2
crossings:
	@mkdir -p build/crossings/runs
	@for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$crossing $$bench; done; done | \
	  xargs -P $(CROSSING_RUNS) -L 1 sh -c 'log=build/crossings/$$0_$$1.log; \
	    run="signoff sim benches/design/crossings.toml $$1 --corner $$0 -j 1 --out build/crossings/runs/$$0_$$1"; \
	    echo "== $$1 at $$0"; echo "$$ $$run" > $$log; \
	    $$run >> $$log 2>&1; echo "exit code $$?" >> $$log'
	$(PYTHON) benches/design/crossings_table.py benches/design/crossings.toml "$(CROSSING_BENCHES)" build/crossings doc/crossings.rst

# Noise budget by part at tt and ss_hot beside the noise bench, outside CI, two runs at a time
NOISE_BUDGET_CORNERS := tt ss_hot
noise-budget: layout
	@mkdir -p build/noise_budget
	@for corner in $(NOISE_BUDGET_CORNERS); do \
	  echo $$corner budget benches/design/noise_budget.toml noise_budget; \
	  echo $$corner bench signoff/lna.toml noise; \
	done | xargs -P 2 -L 1 sh -c 'run=build/noise_budget/$$0/$$1; rm -rf $$run; mkdir -p $$run; \
	    echo "== $$3 at $$0"; \
	    signoff sim $$2 $$3 --corner $$0 -j 1 --out $$run > $$run.log 2>&1 || { cat $$run.log; exit 1; }'
	$(PYTHON) benches/noise_budget.py doc/noise_budget.rst build/noise_budget $(NOISE_BUDGET_CORNERS)

# Bias mismatch split at tt_mm, outside CI
mismatch-split:
	benches/design/mismatch_split.sh 60
	$(PYTHON) benches/design/split_stats.py build/mismatch_split/split.txt

clean:
	rm -rf build
