.subckt wl_driver GWL WLEN LWL VA VWL VMAX VSS
* ROW SELECT ON VA
* NSEL releases the shifter and the wordline on the falling edge. Its pull-down only has to clear XNR
* ahead of the rise, and WLEN already carries all 16 drivers of the block, so the WLEN side stays small.
XPA NSEL GWL VA VA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ release edge only
XPB NSEL WLEN VA VA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XPA
XNA NSEL WLEN MID VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ select edge only, off stack while idle
XNB MID GWL VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ GWL is early, so width here costs no WLEN load

* SHIFT TO VWL
* The AND is merged into the pull-down of HIGHB, so WLEN reaches the wordline pMOS gate in one stage. The
* stack is drawn at 0.13 um because a 0.20 um stack leaks three times more at ff 70 C, and it is the main
* idle current of the driver.
XNSW HIGHB WLEN SHM VSS sg13_lv_nmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ the late input, so the wider device
XNSG SHM GWL VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ GWL arrives first and only has to conduct
XNSN HIGH NSEL VSS VSS sg13_lv_nmos w=1.20u l=0.20u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ beats XP2 at sf 0 C, VWL 1.32 V
XP1 HIGHB HIGH VWL VMAX sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, n-well on Vmax for a tenth of the leakage
XP2 HIGH HIGHB VWL VMAX sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XP1

* WORDLINE INVERTER
* The n-well of XPD is on Vmax, which leaks about a twentieth as much with Va across it in standby but
* halves its drive in the read, when VWL is at Va.
XPD LWL HIGHB VWL VMAX sg13_lv_pmos w=6.00u l=0.20u ng=1 as=2.040p ad=2.040p ps=12.68u pd=12.68u $ widest that HIGHB still pulls down in time at ss
XND LWL HIGHB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ XNR shares the hold, so the rise fights less

* READ RELEASE
* With VWL at Va the shifter loads are below threshold, so HIGHB would take over 5 ns to turn XPD off. XNU
* lifts HIGHB towards Va as soon as NSEL rises, and XNR pulls the wordline down against the weakened XPD.
XNU VWL NSEL HIGHB VSS sg13_lv_nmos w=0.30u l=0.60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel for its lower Vth, no voltage across it while idle
XNR LWL NSEL VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ beats XPD in the read, wider slows the rise
.ends
