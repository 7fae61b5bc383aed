.subckt write_driver D WE BL BLB VA VSS
XINV DB D VA VSS sg13g2_inv_1

* BL side, pulled when D is 0
XNWL BL WE NL VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.30 um draws more current than minimum length at Va 0.7 V
XNDL NL DB VSS VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked under WE so that BL leaks little while idle

* BLB side, pulled when D is 1
XNWR BLB WE NR VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XNWL
XNDR NR D VSS VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XNDL
.ends
