.subckt write_driver D WE BL BLB VA VAP VSS
* DATA INVERTER ON VAP
* The n-well sits on the always-on VA, so it stays reverse biased while VAP is off.
XPI DB D VAP VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one pull-down gate
XNI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same

* BL SIDE, PULLED WHEN D IS 0
XNWL BL WE NL VSS sg13_lv_nmos w=4.00u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ minimum length, a 0.30 um channel leaks six times more at ff 70 C
XNDL NL DB VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked under WE so that BL leaks little while idle

* BLB SIDE, PULLED WHEN D IS 1
XNWR BLB WE NR VSS sg13_lv_nmos w=4.00u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XNWL
XNDR NR D VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XNDL
.ends
