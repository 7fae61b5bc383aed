.subckt precharge_gate PCHC SLEEP PCHB VA VSS
* Holds the block's precharge off in standby, so the bitlines float down and stop feeding the cells' access leakage.
* The bitlines are restored once SLEEP falls, inside the wake.

* NOR OF THE CONTROL'S PRECHARGE AND SLEEP
XPS NM SLEEP VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair, off in standby
XPC NOR PCHC NM VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
XNS NOR SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ on in standby
XNC NOR PCHC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ release edge of the precharge

* DRIVER
XPD PCHB NOR VA VA sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.28u pd=3.28u $ 24 precharge gates and wire, about 40 fF
XND PCHB NOR VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ off in standby
.ends
