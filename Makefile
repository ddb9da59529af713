VENV := .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TILES_GDS = $(wildcard $(BUILD)/tiles/*.gds)
BLOCKS_GDS = $(wildcard $(BUILD)/lna/blocks/*.gds)
LNA_GDS = $(BUILD)/lna/lna.gds

# a copy of the tree imports its own olotiler, not the one the venv was installed from
export PYTHONPATH := $(CURDIR)

.PHONY: all setup tiles lna test check-rules signoff pictures clean

all: tiles lna

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'

tiles:
	$(PYTHON) designs/tiles/build.py $(BUILD)/tiles

lna:
	$(PYTHON) designs/lna/build.py $(BUILD)/lna

test:
	$(PYTHON) -m pytest -q

check-rules:
	@status=0; \
	for rule in latchup wide_metal rings; do \
		$(PYTHON) rules/$$rule.py $(TILES_GDS) $(BLOCKS_GDS) $(LNA_GDS) || status=1; \
	done; \
	exit $$status

# the pictures in doc/pictures are committed
pictures: lna
	$(PYTHON) designs/lna/render.py doc/pictures $(BLOCKS_GDS) $(LNA_GDS)

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
