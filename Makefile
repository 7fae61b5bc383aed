PYTHON ?= python3
CONFIG := signoff/sram.toml

.PHONY: all netlists decks check-generated test pattern model signoff clean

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

model:
	signoff sim -j 1 $(CONFIG) model --corner tt

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/cell_block.toml

clean:
	rm -rf build spec
