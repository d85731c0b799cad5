CONFIG := signoff/colsa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := trim gain loop swing iq noise function startup dac step dacloop overload gainchange tapgate model yield
LEAVES := $(wildcard netlist/colsa_*.sp)
CORE_GDS := build/gds/colsa_core.gds
MODEL := build/colsa.osdi
SHELL := bash

export PIP_DISABLE_PIP_VERSION_CHECK := 1

# The kit's place when the environment gives none, as signoff assumes too. The standalone trim
# header of the tests reads it.
export PDK_ROOT ?= /opt/pdk

.PHONY: all build signoff test plots $(BENCHES)

all: build signoff

build: build/requirements.ok build/netlists.ok $(CORE_GDS) $(MODEL)

# The python3 first on PATH makes the environment, because Debian's own refuses pip outside one
# (PEP 668). Every Python step here, and the command benches of signoff/colsa.toml, run its
# interpreter.
$(VENV)/pyvenv.cfg:
	rm -rf $(VENV)
	python3 -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

build/requirements.ok: requirements.txt $(VENV)/pyvenv.cfg
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build/netlists.ok: $(CONFIG) signoff/colsa.limits.toml $(LEAVES) netlist/colsa.sp | build/requirements.ok
	signoff validate $(CONFIG)
	$(PYTHON) -m colsa.netcheck $(LEAVES) netlist/colsa.sp
	touch $@

$(CORE_GDS): build/requirements.ok $(wildcard layout/*.py)
	signoff validate signoff/colsa_core.toml
	$(PYTHON) layout/colsa_core.py $@

$(MODEL): model/colsa.va
	mkdir -p build
	openvaf $< -o $@

# Every configuration runs to its verdict, and only SIGNOFF FAIL, ERROR or a non-zero exit fails.
signoff: build
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || { echo "signoff on $$config exited $$status"; failed=1; } ;; \
	    *) echo "sign-off verdict of $$config: $$verdict"; failed=1 ;; \
	  esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; \
	grep -Ev '^\s*(#|$$)' signoff/pending || echo "none"; \
	exit $$failed

test: build
	$(PYTHON) -m pytest -q tests

plots: build/requirements.ok
	$(PYTHON) doc/plots.py build/signoff/colsa

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner tt
