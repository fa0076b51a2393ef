# ------------------------------------------------------------------------------
# Makefile                       guardoff benches, logic and sign-off
# ------------------------------------------------------------------------------

CONFIG   := signoff/guardoff.toml
CORNERS  := tt_1v80_27c ss_1v62_m40c ff_1v98_85c
BENCHES  := cycle standby wake selftest trip mode
BLOCKS   := pump clockgen rail comparator driver
PYTHON   ?= python3
IVERILOG ?= iverilog

.PHONY: all build typ corners mc crossings selftest test unit signoff clean FORCE

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: benches/domain.spice build/stress_save.inc build/stress_driver.inc build/stress_core.inc build/selftest_cosim.vvp

# The stress lines follow the netlists, so they are typed out anew on every build. A drawn
# block is simulated from its extraction, so its nets are named and checked as extracted there.
DRAWN := pump driver clockgen rail comparator

build/stress_driver.inc: FORCE
	mkdir -p build
	$(PYTHON) scripts/stress_lines.py $(DRAWN:%=--flat %) cells/guardoff.spice xdut driver_vmax driver > $@.tmp && mv $@.tmp $@

build/stress_save.inc: $(DRAWN:%=build/layout/%.gds) FORCE
	mkdir -p build
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) scripts/stress_lines.py --save $(DRAWN:%=--flat %) cells/guardoff.spice xdut core_vmax $(BLOCKS) > $@.tmp && mv $@.tmp $@

# after the save lines, which extract the drawn blocks
build/stress_core.inc: build/stress_save.inc FORCE
	mkdir -p build
	$(PYTHON) scripts/stress_lines.py $(DRAWN:%=--flat %) cells/guardoff.spice xdut core_vmax $(BLOCKS) > $@.tmp && mv $@.tmp $@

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

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS      := ss_1v62_m40c ff_1v62_85c ff_1v80_27c_rc_high ss_1v80_27c_rc_low
CROSS_BENCHES  := pump_block clockgen_block rail_block trip wake

crossings: build layout
	for bench in $(CROSS_BENCHES); do \
	  for corner in $(CROSSINGS); do signoff sim crossings/guardoff.toml $$bench --corner $$corner || exit 1; done; \
	done

mc: build
	for corner in $(CORNERS); do signoff sim $(CONFIG) trip --corner $$corner --samples 30 || exit 1; done

selftest: build
	$(IVERILOG) -g2012 -o build/selftest_tb.vvp rtl/selftest.sv tests/selftest/selftest_tb.sv
	vvp -N build/selftest_tb.vvp

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := pump driver clockgen rail comparator

.PHONY: layout drc lvs pex core-plot

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/rows.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

build/layout/clockgen.gds: layout/clockgen_tables.tcl

drc lvs pex: layout
	for block in $(LAYOUTS); do signoff run signoff/$$block.toml --only $@ || exit 1; done

# drawn blocks side by side, committed for the README
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

core-plot: layout
	$(KLAYOUT_PYTHON) scripts/core_plot.py doc/core.png $(LAYOUTS:%=build/layout/%.gds)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: build layout unit selftest signoff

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
