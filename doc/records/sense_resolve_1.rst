Sense amplifier resolve time, first attempt
===========================================

Circuit: a StrongARM input stage with an SR latch of two NAND2 gates on its outputs. Bench: the sa deck, 100 mV
of bitline split, SAE loaded by a 120 fF stand-in, ss, 0 C, Va 0.7 V.

Result: 1.38 ns with BL high and 2.72 ns with BLB high, against the 1 ns of sense_resolve_pos and
sense_resolve_neg.

Cause: at Va 0.7 V and 0 C both NAND thresholds are near 0.55 V, so each NAND switches only once SL or SR has
fallen below about 0.2 V, and the falling output takes two gate delays. The 120 fF stand-in also understated the
load of eight real tails on SAE.
