PYTHON ?= python3
CONFIG := signoff/sram.toml

.PHONY: all netlists decks check-generated test pattern model selftest-flow confirm robust signoff clean

all: netlists decks gds

include layout/layout.mk

netlists:
	$(PYTHON) cells/tile.py cells

decks:
	$(PYTHON) -m benches.macro.make_decks benches/macro

# Rebuilds the generated netlists and decks and fails if they differ from the committed ones.
check-generated: netlists decks
	git diff --exit-code -- cells benches

test:
	$(PYTHON) -m pytest -q tests

pattern: all
	signoff sim $(CONFIG) pattern --corner tt

selftest-flow:
	$(PYTHON) flow/selftest_flow.py

# The whole macro at each mode's modelled minimum Va plus 50 mV, typical, at 1 MHz:
# make confirm VA_ASSIST=0.65 VA_OFF=0.45
confirm: all
	$(if $(and $(VA_ASSIST),$(VA_OFF)),,$(error give VA_ASSIST and VA_OFF in volts))
	signoff sim $(CONFIG) confirm --corner tt --at vdd=$(VA_ASSIST)
	signoff sim $(CONFIG) confirm_ao --corner tt --at vdd=$(VA_OFF)

# Every whole-macro deck of the sign-off again at sf and ss, with every step and step cap halved, outside CI.
# Both this run and the sign-off's must reach the end of every deck (doc/measurements.rst, robustness record).
ROBUST_BENCHES := pattern pattern_ao access activity retention powerup powerup_sequence
robust: all
	$(PYTHON) -m benches.macro.make_decks build/robust/macro 0.5
	signoff sim $(CONFIG) $(ROBUST_BENCHES) --corner sf,ss -D macro=build/robust/macro --out build/robust/run

model: all
	signoff sim $(CONFIG) model --corner tt

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/cell_block.toml

clean:
	rm -rf build spec
