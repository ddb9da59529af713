VENV := .venv
PYTHON ?= $(VENV)/bin/python
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tiles test signoff clean

all: tiles

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'

tiles:
	$(PYTHON) designs/tiles/build.py $(BUILD)/tiles

test:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
