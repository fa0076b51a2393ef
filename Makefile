# ------------------------------------------------------------------------------
# Makefile                       guardoff benches, logic and sign-off
# ------------------------------------------------------------------------------

CONFIG   := signoff/guardoff.toml
CORNERS  := tt_1v80_27c ss_1v62_m40c ff_1v98_85c
BENCHES  := cycle standby wake selftest trip
BLOCKS   := pump clockgen rail comparator driver
PYTHON   ?= python3
IVERILOG ?= iverilog

.PHONY: all build typ corners mc selftest test unit signoff clean FORCE

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: benches/domain.spice benches/stress_save.inc benches/stress_driver.inc benches/stress_core.inc build/selftest_cosim.vvp

benches/stress_driver.inc: FORCE
	$(PYTHON) scripts/stress_lines.py cells/guardoff.spice xdut driver_vmax driver > $@.tmp && mv $@.tmp $@

# the stress lines follow the netlists, so they are typed out anew on every build
benches/stress_save.inc: FORCE
	$(PYTHON) scripts/stress_lines.py --save cells/guardoff.spice xdut core_vmax $(BLOCKS) > $@.tmp && mv $@.tmp $@

benches/stress_core.inc: FORCE
	$(PYTHON) scripts/stress_lines.py cells/guardoff.spice xdut core_vmax $(BLOCKS) > $@.tmp && mv $@.tmp $@

benches/domain.spice: scripts/domain_netlist.py
	$(PYTHON) scripts/domain_netlist.py > $@.tmp && mv $@.tmp $@

build/selftest_cosim.vvp: rtl/selftest.sv benches/selftest_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s selftest_cosim -o $@ rtl/selftest.sv benches/selftest_cosim.sv

# ------------------------------------------------------------------------------
# Benches while designing
# ------------------------------------------------------------------------------

typ: build
	signoff sim $(CONFIG) cycle --corner tt_1v80_27c

corners: build
	for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

mc: build
	for corner in $(CORNERS); do signoff sim $(CONFIG) trip --corner $$corner --samples 30 || exit 1; done

selftest: build
	$(IVERILOG) -g2012 -o build/selftest_tb.vvp rtl/selftest.sv tests/selftest/selftest_tb.sv
	vvp -N build/selftest_tb.vvp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: build unit selftest signoff

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml|*/dev_*) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1; status=$$?; \
	  cat build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

FORCE:
