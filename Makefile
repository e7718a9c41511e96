# majorband-mixer build

SIGNOFF_CONFIG := signoff/majorband.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps logic system check test plots crossings clean

all: logic

include rtl/logic.mk

# install what the benches and tests use
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# run the system bench at one corner
system: deps logic
	signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER)

# measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration
check: test logic
	scripts/signoff_all.sh

# datasheet plots from a sign-off run
PLOT_RUN ?= build/signoff/majorband/spec
plots: deps
	$(PYTHON) scripts/plots.py $(PLOT_RUN)

# every bench at the corner crossings, outside CI
crossings: deps logic
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
