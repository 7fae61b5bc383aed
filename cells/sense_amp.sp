.subckt sense_amp BL BLB SAE OUT VA VSS
* STRONGARM LATCH
XNT TAIL SAE VSS VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.30 um has the most current at Va 0.7 V, narrow to keep the SAE load of eight amplifiers small
XNIL XL BL TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ input pair, 0.9 um2 for the offset sigma
XNIR XR BLB TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ input pair
XNCL SL SR XL VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ latch nMOS, 0.6 um2 for its share of the offset
XNCR SR SL XR VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ latch nMOS
XPCL SL SR VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ latch pMOS, only holds the losing side once decided
XPCR SR SL VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ latch pMOS

* RESET WHILE SAE IS LOW
* Wide because the reset devices are still on as the tail starts at ff, so their mismatch adds to the
* offset (0.4 um gave 14.9 mV sigma at ff). A 0.30 um reset also left the last decision on SL and SR
* at ss when the next SAE rose.
XPSL SL SAE VA VA sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ resets SL, 1.2 um for matching
XPSR SR SAE VA VA sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ resets SR
XPXL XL SAE VA VA sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ clears the last decision from XL
XPXR XR SAE VA VA sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ clears the last decision from XR

* DECISION INVERTERS
* Skewed to trip as early as possible on a falling SL or SR. At ss, 0 C the pMOS threshold still
* keeps them off until the winning side is below about 0.2 V.
XPIL SLB SL VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ strong pull-up, trips high
XNIL2 SLB SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds SLB low between reads
XPIR SRB SR VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XPIL
XNIR2 SRB SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNIL2

* OUTPUT LATCH
* Each output is pulled up straight from the StrongARM node and pulled down by an nMOS from the
* opposite inverter, so neither edge waits on the latch's own feedback.
XPUP OUT SL VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ OUT high on a falling SL, one stage
XNDN OUT SRB VSS VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.20 um for current at 0.7 V gate drive
XPUPB OUTB SR VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XPUP
XNDNB OUTB SLB VSS VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XNDN
XPK OUT OUTB VA VA sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, so the drivers flip it at once
XNK OUT OUTB VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XPKB OUTB OUT VA VA sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XNKB OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
.ends
