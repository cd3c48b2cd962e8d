PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KIT ?= sky130
KITS := sky130

.PHONY: all setup build views test signoff clean

all: setup
	$(foreach kit,$(KITS),$(MAKE) build KIT=$(kit) &&) true

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

build: setup
	$(BIN)/simstep build --kit $(KIT)

views: build
	mkdir -p views/$(KIT)
	cp build/$(KIT)/views/*.spice views/$(KIT)/

test: setup
	$(BIN)/python -m pytest -q

# Only sky130A is drawn so far
signoff: setup
	$(MAKE) build KIT=sky130
	signoff run signoff/att5_sky130.toml

clean:
	rm -rf build
