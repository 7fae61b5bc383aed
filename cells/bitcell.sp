.subckt bitcell BL BLB WL VMC VNW VSS

* LOADS
XPL Q QB VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily
XPR QB Q VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily

* PULL-DOWNS
* Sized for retention leakage and the assist-off read. The write never raises a Vmax wordline over a word whose
* bitlines are both undriven, so the pull-down need not hold the zero node against the access alone.
XNL Q QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.122p ad=0.122p ps=1.40u pd=1.40u $ 0.28 nA off at ff 70 C, assist-off read still near 90 mV at tt
XNR QB Q VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.122p ad=0.122p ps=1.40u pd=1.40u $ matches XNL

* ACCESS
XAL BL WL Q VSS sg13_lv_nmos w=0.20u l=0.14u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ one length step above minimum, narrow for the write-wordline ratio, with read current to spare at ss
XAR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.14u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ one length step above minimum, narrow for the write-wordline ratio, with read current to spare at ss

.ends
