Sense amplifier resolve time, third attempt
===========================================

Circuit: the output latch is a direct pMOS pull-up from SL and SR with skewed inverters driving nMOS pull-downs,
the reset pMOS are 1.2 um wide and SAE carries the load of seven real amplifiers. This is the amplifier in
cells/sense_amp.sp. Bench: the sa deck, 100 mV of split, every corner.

Result: 1.20 ns with BL high and 1.28 ns with BLB high at ss, 0 C (0.83 ns at sf), against 1 ns. The offset sigma
is 6.3 to 8.3 mV at every corner, within sense_offset's 10 mV.

Cause: the latch pMOS stays off until the winning node falls below about 0.2 V, while the losing node sags. At
ss, 0 C with Va 0.7 V the pMOS threshold is near 0.55 V, so the decision waits on a threshold that takes most of
the supply. A stage that does not wait on a pMOS threshold would need either a higher latch supply or a
pre-amplifier, and both add to the offset and the read energy that the sense budget allows.
