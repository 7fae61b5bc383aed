Sense amplifier resolve time, second attempt
============================================

Circuit: the first attempt's StrongARM and NAND latch, swept over the tail, input pair, latch and NAND sizes,
without the inner-node reset and with the NAND inputs swapped. A double-tail latch was also tried. Bench: the sa
deck, 100 mV of split, ss, 0 C, Va 0.7 V.

Result: at best 0.99 ns with BL high and 1.70 ns with BLB high, with a larger offset than the first attempt. The
double-tail latch decided wrongly at ss.

Cause: the NAND latch still waits for a node to fall below about 0.2 V, so sizing moves the slower edge little.
