# MANDOP: impulse-radar transmitter IP on SKY130.
#   make run     simulate the whole transmitter at typical and print its figures (schematic)
#   make test    the measurement tests, then `signoff run` whole on each configuration in signoff/
#   make tables  gm/ID and delay tables for sizing (build/sizing/)
#   make sizes   the sizes that the cells carry, from the tables
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit signoff sizes clean
run:
	signoff sim signoff/mandop.toml tx --corner tt --samples 0

unit: tables
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the verdict is the last line. signoff exits non-zero on FAIL.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done

test: unit signoff

sizes: tables
	$(PYTHON) sizing/size_blocks.py

clean:
	rm -rf build

include sizing/Makefile.frag
