.subckt precharge BL BLB PCHB VA VSS
XPL BL PCHB VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restores 25 fF to Va within 5 ns at ss 0 C
XPR BLB PCHB VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XPL
XPE BL PCHB BLB VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ shares charge while the low side is below a pMOS threshold
.ends
