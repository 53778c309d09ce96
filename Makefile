# Trimmed 2.4 GHz LNA

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := s_params noise power_up function trim

.PHONY: all typical test unit signoff lx-sweep plots clean

all: typical

# Typical corner, every bench, then the table of rows
typical:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@cat build/signoff/lna.sim.*/spec/table.md

test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# Lx sweep at tt, outside CI
lx-sweep:
	mkdir -p build/lx_sweep
	cd build/lx_sweep && ngspice -b ../../benches/design/lx_sweep.sp | tee lx_sweep.log
	$(PYTHON) doc/plot_lx_sweep.py build/lx_sweep/lx_sweep.csv doc/lx_sweep.png

clean:
	rm -rf build
