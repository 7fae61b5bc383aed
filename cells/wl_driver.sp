.subckt wl_driver GWL WLEN LWL VA VWL VSS
* ROW SELECT ON VA
* NSEL only releases the shifter on the falling edge, so the NAND is kept small.
XPA NSEL GWL VA VA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ release edge only
XPB NSEL WLEN VA VA sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ same as XPA
XNA NSEL WLEN MID VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ select edge only
XNB MID GWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as XNA

* SHIFT TO VWL
* The AND is merged into the pull-down of HIGHB, so WLEN reaches the wordline pMOS gate in one stage. The two
* off devices of an idle row form a stack, which keeps this side from leaking.
XNSW HIGHB WLEN SHM VSS sg13_lv_nmos w=1.60u l=0.20u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.20 um gives 1.6x the current at ss, Va 0.7 V
XNSG SHM GWL VSS VSS sg13_lv_nmos w=1.60u l=0.20u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as XNSW
XNSN HIGH NSEL VSS VSS sg13_lv_nmos w=1.20u l=0.20u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ beats XP2 at sf 0 C, VWL 1.32 V
XP1 HIGHB HIGH VWL VWL sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, as in the level shifter
XP2 HIGH HIGHB VWL VWL sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XP1

* WORDLINE INVERTER
XPD LWL HIGHB VWL VWL sg13_lv_pmos w=4.50u l=0.20u ng=1 as=1.530p ad=1.530p ps=9.68u pd=9.68u $ 16 fF to 90% of VWL = Va at ss, 0.20 um leaks a third of 0.13 um
XND LWL HIGHB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ below 0.1 V within 0.3 ns of its gate
.ends
