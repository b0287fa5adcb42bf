CORNER ?= tt_0p70v_25c
BENCH ?= loop
CONFIG ?= signoff/paltick.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test sim lock loop signoff wires crossings flow clean

all: venv cosim model

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include rtl/build.mk
include model/build.mk

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock: all
	$(PYTHON) bench/model/lock.py

loop: all
	signoff sim $(CONFIG) loop --corner tt_0p70v_25c

signoff: all
	signoff run $(CONFIG)

# the logic through the stock asap7 flow, into build/flow
flow:
	python3 bench/flow/flow.py

# longer sweeps, outside CI; the table takes the nominal figures from the last `make signoff`
JOBS ?= 4

wires crossings: all
	$(PYTHON) bench/margins/sweep.py $@ --jobs $(JOBS); status=$$?; \
	$(PYTHON) bench/margins/table.py && exit $$status

clean:
	rm -rf build
