.subckt bitcell BL BLB WL VMC VNW VSS

* LOADS
XPL Q QB VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily
XPR QB Q VMC VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakest load, so a write at Va wins easily

* PULL-DOWNS
XNL Q QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds the zero node down against the access at the Vmax write wordline and in assist-off reads
XNR QB Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds the zero node down against the access at the Vmax write wordline and in assist-off reads

* ACCESS
XAL BL WL Q VSS sg13_lv_nmos w=0.30u l=0.14u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one length step above minimum for read current at ss, width for read current and the conventional write
XAR BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.14u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one length step above minimum for read current at ss, width for read current and the conventional write

.ends
