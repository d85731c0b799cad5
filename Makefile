CONFIG := signoff/colsa.toml
PYTHON ?= python3
BENCHES := trim gain loop swing iq noise function startup dac step dacloop model yield
LEAVES := $(wildcard netlist/colsa_*.sp)
CORE_GDS := build/gds/colsa_core.gds
MODEL := build/colsa.osdi

.PHONY: all build signoff test plots $(BENCHES)

all: build signoff

build: build/netlists.ok $(CORE_GDS) $(MODEL)

build/netlists.ok: $(CONFIG) signoff/colsa.limits.toml $(LEAVES) netlist/colsa.sp
	mkdir -p build
	signoff validate $(CONFIG)
	$(PYTHON) -m colsa.netcheck $(LEAVES) netlist/colsa.sp
	touch $@

$(CORE_GDS): $(wildcard layout/*.py)
	signoff validate signoff/colsa_core.toml
	$(PYTHON) layout/colsa_core.py $@

$(MODEL): model/colsa.va
	mkdir -p build
	openvaf $< -o $@

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/colsa_core.toml

test:
	$(PYTHON) -m pytest -q tests

plots:
	$(PYTHON) doc/plots.py build/signoff/colsa

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner tt
