# allset column ADC

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/allset.toml
CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c
CORNER ?=
COSIM := build/cosim/column_logic.so build/cosim/loop_filter.so

.PHONY: all cosim typ corners cal test unit signoff clean

all: cosim

# Verilator models for d_cosim
cosim: $(COSIM)

LOGIC_SOURCES := rtl/loop_filter.sv benches/row_timing.sv benches/column_logic.sv

# the column benches load one model: ngspice cannot hold two Verilator models in a run
build/cosim/column_logic.so: $(LOGIC_SOURCES) scripts/build_cosim.sh
	sh scripts/build_cosim.sh column_logic $(LOGIC_SOURCES)

build/cosim/loop_filter.so: rtl/loop_filter.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh loop_filter rtl/loop_filter.sv

# whole column on transistors
typ: cosim
	$(SIGNOFF) sim $(CONFIG) column --corner tt_1v20_27c

corners: cosim
	@for corner in $(if $(CORNER),$(CORNER),$(CORNERS)); do \
		echo "column at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) column --corner $$corner || exit 1; \
	done

cal: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner $(if $(CORNER),$(CORNER),tt_1v20_27c)

# own tests, then the whole sign-off
unit:
	$(PYTHON) tests/run_tests.py

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
