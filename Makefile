# Trimmed 2.4 GHz LNA

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := s_params noise power_up function trim

.PHONY: all typical test unit signoff lx-sweep mismatch-split clean

all: typical

# Typical corner, every bench, then the table of rows
typical:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/typical_$$bench.log 2>&1 || { cat build/typical_$$bench.log; exit 1; }; \
	  grep '^row' build/typical_$$bench.log; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# Lx sweep at tt, outside CI
lx-sweep:
	mkdir -p build/lx_sweep
	printf '%s\n' '* tt' '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	  '.include ../../ip/coil.spice' '.temp 27' > build/lx_sweep/header.spice
	cp benches/design/spiceinit build/lx_sweep/.spiceinit
	cd build/lx_sweep && ngspice -b ../../benches/design/lx_sweep.sp | tee lx_sweep.log
	cp build/lx_sweep/lx_sweep.csv doc/lx_sweep.csv
	$(PYTHON) doc/plot_lx_sweep.py build/lx_sweep/lx_sweep.csv doc/lx_sweep.png

# Bias mismatch split at tt_mm, outside CI
mismatch-split:
	benches/design/mismatch_split.sh 60
	$(PYTHON) benches/design/split_stats.py build/mismatch_split/split.txt

clean:
	rm -rf build
