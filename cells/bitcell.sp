.subckt bitcell BL BLB WL VMC VNW VSS

* LOADS
XPL Q QB VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily
XPR QB Q VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily

* PULL-DOWNS
* Sized for the write wordline at Vmax, where the far side's access pulls the
* zero node up with its gate above Va. Below 0.90 um some mismatch draws flip
* from that side alone before the bitline moves.
XNL Q QB VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ keeps the zero node down under the Vmax write wordline
XNR QB Q VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ keeps the zero node down under the Vmax write wordline

* ACCESS
XAL BL WL Q VSS sg13_lv_nmos w=0.20u l=0.14u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ one length step above minimum, narrow for the write-wordline ratio, with read current to spare at ss
XAR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.14u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ one length step above minimum, narrow for the write-wordline ratio, with read current to spare at ss

.ends
