# majorband-mixer build

SIGNOFF_CONFIG := signoff/majorband.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps logic model records records-isolation records-iq crossings-iq layout extracted layout-caps layout-png system check test plots crossings clean

all: logic model extracted

include rtl/logic.mk

# install what the benches and tests use
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# compile the Verilog-A model
model: build/model/majorband_mixer.osdi

build/model/majorband_mixer.osdi: model/majorband_mixer.va
	mkdir -p build/model
	openvaf $< -o $@

# draw the core in Magic, with its LEF
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mixer_core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ] || [ ! -s build/layout/mixer_core.lef ]; then tail -20 build/layout/magic.log; rm -f $@; exit 1; fi
	@grep "^mixer_core:" build/layout/magic.log

# extract the drawn core, parallel fingers merged for simulation
extracted: build/extracted/mixer_core_merged.spice

build/extracted/mixer_core_merged.spice: build/layout/mixer_core.gds cells/mixer_core.spice cells/trim_dac.spice scripts/merge_fingers.py
	signoff extract signoff/mixer_core.toml mixer_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/mixer_core.spice $@

# print the drawn core's wiring capacitance by net
layout-caps: extracted
	$(PYTHON) scripts/layout_caps.py build/extracted/mixer_core.spice

# render the drawn core for the datasheet
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/mixer_core.gds doc/img/mixer_core_layout.png

# run the system bench at one corner
system: deps logic model extracted
	signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER)

# measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration
check: test logic model extracted
	scripts/signoff_all.sh

# datasheet plots from a sign-off run
PLOT_RUN ?= build/signoff/majorband/spec
plots: deps
	$(PYTHON) scripts/plots.py $(PLOT_RUN)

# every bench at the corner crossings, outside CI
crossings: deps logic model extracted
	$(PYTHON) scripts/crossings.py

# the LO drive of the I/Q pair at the corner crossings, outside CI
CROSSING_NAMES := ss_hot_low,ff_hot_low,ff_cold_high,sf_typical,fs_typical,ss_cold_low_rc,ff_hot_high_rc
crossings-iq: deps logic model extracted
	$(PYTHON) scripts/crossings.py --iq-config
	signoff sim build/crossings/crossings_iq.toml lo_drive --corner $(CROSSING_NAMES) --samples 0 -j 4 --out build/crossings/iq

# long linearity, isolation and calibration records, outside CI
records: deps logic model extracted
	for corner in tt ss_cold ff_hot; do \
	  signoff sim records/records.toml linearity --corner $$corner --samples 0 -j 1 --out build/records/linearity_$$corner || exit 1; \
	done
	signoff sim records/records.toml transistor_linearity --corner tt --samples 0 -j 1 --out build/records/transistors
	$(MAKE) records-isolation
	signoff sim $(SIGNOFF_CONFIG) trim --corner tt --samples 16 -j 8 --out build/records/trim_samples
	$(PYTHON) scripts/records.py collect

# LO isolation of the gain bench's mismatch samples at every corner
records-isolation: deps logic model extracted
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(SIGNOFF_CONFIG) gain --corner $$corner --samples 16 -j 8 --out build/records/lo_isolation_$$corner || exit 1; \
	done
	$(PYTHON) scripts/records.py collect-isolation

# the I/Q pair's mismatch samples on transistors and through its model, outside CI
IQ_CONFIG := signoff/majorband_iq.toml
records-iq: deps logic model extracted
	signoff sim $(IQ_CONFIG) iq_gain --corner tt --samples 16 -j 8 --out build/records/iq_samples
	signoff sim $(IQ_CONFIG) iq_model --corner tt --samples 16 -j 8 --out build/records/iq_model_samples
	$(PYTHON) scripts/records.py collect-iq

clean:
	rm -rf build
