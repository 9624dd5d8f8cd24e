# Toltap build and checks

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/toltap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_027C_1v80
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := toltap_atten toltap_comparator toltap_dac toltap_mux
NOISE_CORNERS ?= tt_027C_1v80 ss_n40C_1v71 ff_125C_1v89 fs_125C_1v89 ff_n40C_1v71

.PHONY: all deps rtl generated layout plots demo test unit signoff pending gmid knee readout-map \
	own-points seeds crossings model-threshold model-crossing noise logic flow clean

all: rtl layout

# install the Python packages that the post scripts and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

rtl: build/rtl/toltap_sar.vvp

build/rtl/toltap_sar.vvp: rtl/toltap_sar.sv rtl/toltap_knee.svh
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o $@ $<

# draw the analog blocks
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $<

build/layout/toltap_atten.gds: spice/toltap_atten.spice
build/layout/toltap_comparator.gds build/layout/toltap_mux.gds: layout/paint.tcl

# draw the datasheet's plots and layout pictures from the last whole sign-off run
plots: deps layout
	$(PYTHON) -m tools.datasheet_plots --spec build/signoff/toltap/spec

# check that the generated DAC netlist matches its generator
generated:
	$(PYTHON) tools/gen_dac.py --check

# run one calibration at one corner and print the VT code and its error
demo: deps rtl layout
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0 | tee build/demo.log
	@grep -oE '[ ,](vt_code|vt_error_mv)=[0-9.e+-]*' build/demo.log | sed 's/^[ ,]//'

unit: deps rtl generated
	$(PYTHON) -m pytest -q tests

# Run every configuration, and fail at the end if any of them failed.
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# Set the knee correction, or fit the readout map on the five corners, from the extracted
# core's last whole sign-off run. RUN names that run in the record.
knee:
	$(PYTHON) -m tools.knee_correction --collect build/signoff/toltap/spec --run "$(RUN)" --kind knee

# The map must hold the own points' record, and its feasibility bound takes the VT code's worst
# rms noise from doc/noise.md, in codes.
VT_NOISE_CODES ?= 0.18

readout-map:
	$(PYTHON) -m tools.knee_correction --collect build/signoff/toltap/spec --run "$(RUN)" --kind map \
		--points doc/own_points.csv --noise $(VT_NOISE_CODES)

# Convert at points of the box between the lock corners, and with 16 more seeds at the two box
# corners, and record the VT error under the committed map. Both run outside CI.
JOBS ?= 4
POINTS_RUN = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice rtl benches tools || echo " with local changes")

own-points: deps rtl layout
	signoff sim signoff/box/toltap_points.toml conversion -j $(JOBS) --out build/own_points
	$(PYTHON) -m tools.box_points --collect build/own_points/spec --record doc/own_points.csv \
		--run "signoff sim signoff/box/toltap_points.toml conversion at $(POINTS_RUN)"

seeds: deps rtl layout
	signoff sim $(CONFIG) conversion --corner fs_125C_1v89,ff_n40C_1v71 --samples 16 --seed 2 \
		-j $(JOBS) --out build/seeds
	$(PYTHON) -m tools.box_points --collect build/seeds/spec --record doc/seeds.csv \
		--run "signoff sim $(CONFIG) conversion, 16 samples of seed 2 at fs_125C_1v89 and ff_n40C_1v71, at $(POINTS_RUN)"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# run each block's shortest bench at the crossing cases, outside CI
crossings: deps rtl layout
	$(PYTHON) -m tools.crossings --jobs 2

# long records on the model, written to doc/
model-threshold: deps rtl
	$(PYTHON) -m tools.model_records threshold

model-crossing: deps rtl layout
	$(PYTHON) -m tools.model_records crossing --jobs $(JOBS)

# noise estimate from .noise at each lock corner, one run after another, recorded in doc/noise.md
noise: deps rtl layout
	@for corner in $(NOISE_CORNERS); do \
		echo "noise estimate at $$corner"; \
		signoff sim $(CONFIG) noise --corner $$corner --out build/noise/$$corner || exit 1; \
	done
	$(PYTHON) -m tools.noise --record $(NOISE_CORNERS:%=build/noise/%)

# run the logic bench or the logic's flow alone
logic:
	$(PYTHON) -m tools.logic_bench --folder build/logic

flow:
	$(PYTHON) flow/run.py

gmid:
	$(PYTHON) -m tools.gmid build/gmid

clean:
	rm -rf build
