CONFIG := signoff/colsa.toml
PYTHON ?= python3
BENCHES := trim gain loop swing iq noise function startup dac
LEAVES := $(wildcard netlist/colsa_*.sp)

.PHONY: all build signoff test $(BENCHES)

all: build signoff

build: build/netlists.ok

build/netlists.ok: $(CONFIG) signoff/colsa.limits.toml $(LEAVES) netlist/colsa.sp
	mkdir -p build
	signoff validate $(CONFIG)
	$(PYTHON) -m colsa.netcheck $(LEAVES) netlist/colsa.sp
	touch $@

signoff: build
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner tt
