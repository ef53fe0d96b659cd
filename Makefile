# skitile build

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all build test pytest signoff check-rings clean

all: build

# A fault's copy of the project shares this environment, so it is made once and never remade by a newer timestamp.
$(VENV)/ready:
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m skitile.build

# run both, and fail when either fails
test: build
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run signoff/skitile.toml || status=1; \
	exit $$status

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/skitile.toml

check-rings: build
	$(PYTHON) -m skitile.ringcheck

clean:
	rm -rf build
