PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KIT ?= sky130
KITS := sky130

ATTEMPT = build/attempt/$(basename $(notdir $(DESIGN)))

.PHONY: all setup build views test signoff attempt clean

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

# A recorded design attempt, built beside the committed design and measured with the ac bench:
# make attempt DESIGN=designs/attempts/att5_sky130_attempt2.toml
attempt: setup
	@test -n "$(DESIGN)" || { echo "make attempt needs DESIGN=FILE" >&2; exit 2; }
	$(BIN)/simstep build --kit $(KIT) --design $(DESIGN) --out $(ATTEMPT)
	signoff sim signoff/att5_$(KIT).toml ac -D build=$(ATTEMPT) --out $(ATTEMPT)/signoff

clean:
	rm -rf build
