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

# A recorded design attempt, built beside the committed design, checked in DRC and LVS and measured with the ac,
# cell, junction, cross and ground benches:
# make attempt DESIGN=designs/attempts/att5_sky130_attempt2.toml
ATTEMPT_BENCHES := ac cell junction cross ground

attempt: setup
	@test -n "$(DESIGN)" || { echo "make attempt needs DESIGN=FILE" >&2; exit 2; }
	$(BIN)/simstep build --kit $(KIT) --design $(DESIGN) --out $(ATTEMPT)
	signoff run signoff/att5_$(KIT).toml --only drc,lvs -D build=$(ATTEMPT) -D design=$(DESIGN) \
		--out $(ATTEMPT)/signoff/layout
	signoff sim signoff/att5_$(KIT).toml $(ATTEMPT_BENCHES) -D build=$(ATTEMPT) -D design=$(DESIGN) \
		--out $(ATTEMPT)/signoff/benches

clean:
	rm -rf build
