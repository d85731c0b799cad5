CONFIG := signoff/colsa.toml
PYTHON ?= python3
BENCHES := trim gain loop swing iq noise function startup dac step dacloop
LEAVES := $(wildcard netlist/colsa_*.sp)
CORE_GDS := build/gds/colsa_core.gds

.PHONY: all build signoff test $(BENCHES)

all: build signoff

build: build/netlists.ok $(CORE_GDS)

build/netlists.ok: $(CONFIG) signoff/colsa.limits.toml $(LEAVES) netlist/colsa.sp
	mkdir -p build
	signoff validate $(CONFIG)
	$(PYTHON) -m colsa.netcheck $(LEAVES) netlist/colsa.sp
	touch $@

$(CORE_GDS): $(wildcard layout/*.py)
	signoff validate signoff/colsa_core.toml
	$(PYTHON) layout/colsa_core.py $@

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/colsa_core.toml

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner tt
