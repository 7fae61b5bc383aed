.subckt sleep_clamp NODE SLEEP VSS
XN NODE SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds a gate-only node against VAP's decay, 0.13 um for the lowest leakage while awake
.ends
