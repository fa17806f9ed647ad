# Jonspan: benches at one corner, the filter sizing, the loop and the tests
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
PYTHON ?= python3
export JONSPAN_CORNER := $(CORNER)

.PHONY: all install blocks ring pump divider spur phases model filter loop loop-full swaps plots test unit signoff clean

all: install blocks filter loop plots

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

blocks: ring pump divider spur phases model

ring:
	$(PYTHON) -m benches.ring | tee build/ring.$(CORNER).txt

pump:
	$(PYTHON) -m benches.pump | tee build/pump.$(CORNER).txt

divider:
	$(PYTHON) -m benches.divider | tee build/divider.$(CORNER).txt

spur:
	$(PYTHON) -m benches.spur | tee build/spur.$(CORNER).txt

phases:
	$(PYTHON) -m benches.phases | tee build/phases.$(CORNER).txt

model:
	$(PYTHON) -m benches.model | tee build/model.$(CORNER).txt

swaps:
	$(PYTHON) -m benches.swaps | tee build/swaps.$(CORNER).txt

filter:
	$(PYTHON) -m jonspan.sizing

loop:
	$(PYTHON) -m benches.loop | tee build/loop.$(CORNER).txt

loop-full:
	$(PYTHON) -m benches.loop_full | tee build/loop_full.$(CORNER).txt

plots:
	$(PYTHON) -m jonspan.plots

test: install unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/jonspan.toml

clean:
	rm -rf build

$(shell mkdir -p build)
