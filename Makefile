# Toltap build and checks

PYTHON ?= python3
CONFIG := signoff/toltap.toml
CORNER ?= tt_027C_1v80

.PHONY: all deps rtl generated demo test unit signoff pending gmid clean

all: rtl

# install the Python packages that the post scripts and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

rtl: build/rtl/toltap_sar.vvp

build/rtl/toltap_sar.vvp: rtl/toltap_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# check that every generated netlist and deck matches its generator
generated:
	$(PYTHON) tools/gen_dac.py --check
	$(PYTHON) tools/gen_settling.py --check

# run one calibration at one corner and print the VT code and its error
demo: deps rtl
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0 | tee build/demo.log
	@grep -o 'vt_code=[0-9.e+-]*\|vt_error_mv=[0-9.e+-]*' build/demo.log

unit: deps rtl generated
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

gmid:
	$(PYTHON) -m tools.gmid build/gmid

clean:
	rm -rf build
