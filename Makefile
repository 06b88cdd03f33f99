# subpuf: build, main job and tests.
#   make         build everything from source (the sequencer for d_cosim, the generated netlists)
#   make id      power the array up through the header at typical (tt, 1.8 V, 27 C, fast ramp) and print its 256-bit ID
#   make test    the tests that CI runs: unit tests, the whole sign-off, the pending list
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all build generated test unit signoff pending id clean
all: build

-include rtl/rtl.mk

build: cosim generated

# Generated netlists and decks are committed; their generators must give them back unchanged.
generated:
	$(PYTHON) cells/gen_puf_array.py
	$(PYTHON) benches/gen_rw.py
	git diff --exit-code -- cells/puf_array.spice benches/current.sp benches/access.sp benches/leak.sp

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/subpuf.toml

pending:
	@echo "---- signoff/pending: rows, cells and faults not met or not built yet ----"
	@cat signoff/pending

# how long each bench run of the last whole sign-off took (tests/cputime.py)
cputime:
	@$(PYTHON) tests/cputime.py build/signoff/subpuf/spec

# the whole sign-off; the pending list and the CPU times are printed whatever its verdict
test: build unit
	@rc=0; signoff run signoff/subpuf.toml || rc=$$?; \
	$(MAKE) -s pending cputime; exit $$rc

# the cells' power-up values of mismatch sample 1 (of the fixed seeds) through the header
id: build
	signoff sim signoff/subpuf.toml powerup --corner tt --samples 2 --at rsel=0
	@grep -h '^id ' build/signoff/subpuf.sim.powerup/spec/powerup/tt_rsel_0.0_sample_1/post.log

clean:
	rm -rf build
