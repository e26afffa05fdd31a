# Purlin

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test lane preamp tables channel signoff check-generated blocks model train layout datasheet clean

all: test

# Run the project's tests
test:
	$(PYTHON) -m pytest -q tests

# Carry PRBS7 through the transistor lane at one corner
lane:
	$(SIGNOFF) sim signoff/purlin.toml lane --corner $(CORNER)

# Run the preamp gain and bandwidth deck at one corner
preamp:
	$(SIGNOFF) sim signoff/purlin.toml preamp --corner $(CORNER)

# Regenerate the sizing tables and the package netlist
tables:
	$(PYTHON) tools/gmid_tables.py

channel:
	$(PYTHON) channel/gen_package.py --plot

# Confirm that committed generated files are their generators' output
check-generated:
	$(PYTHON) tools/gmid_tables.py --check
	$(PYTHON) channel/gen_package.py --check

# Run every sign-off configuration
signoff:
	$(SIGNOFF) run signoff/purlin.toml
	$(SIGNOFF) run signoff/review.toml

# Parts of the specification that are not built yet
blocks model train layout datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
