PYTHON ?= python3
CONFIG := signoff/sram.toml

.PHONY: all netlists decks check-generated test pattern selftest-flow signoff clean

all: netlists decks gds

include layout/layout.mk

netlists:
	$(PYTHON) cells/tile.py cells

decks:
	$(PYTHON) -m benches.make_decks benches

# Rebuilds the generated netlists and decks and fails if they differ from the committed ones.
check-generated: netlists decks
	git diff --exit-code -- cells benches

test:
	$(PYTHON) -m pytest -q tests

pattern: all
	signoff sim $(CONFIG) pattern --corner tt

selftest-flow:
	$(PYTHON) flow/selftest_flow.py

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/cell_block.toml

clean:
	rm -rf build spec
