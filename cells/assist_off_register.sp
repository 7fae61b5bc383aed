.subckt assist_off_register CLK CEN ASSIST_OFF VAOK AOR VA VSS
* CLOCK AND ENABLE COMPLEMENTS
XPCK CLKB CLK VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.30 um pMOS leak a sixth of 0.13 um at ff 70 C
XNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum length leaks least
XPEN CENB CEN VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XPCK
XNEN CENB CEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNCK

* LOAD SELECT
* CEN high passes ASSIST_OFF, CEN low recirculates AOR, so an edge that captures CEN low keeps the mode.
XNTA DM CEN ASSIST_OFF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pass gate
XPTA DM CENB ASSIST_OFF VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pass gate
XNTH DM CENB AOR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pass gate
XPTH DM CEN AOR VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pass gate

* MASTER, OPEN WHILE CLK IS LOW
* Both pull-downs of MB share a foot that VAOK cuts, and XPMV lifts MB, so the master holds a zero while Va comes up.
XPM1 MP DM VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XPM2 MB CLK MP VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XNM2 MB CLKB MN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XNM1 MN DM MFOOT VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XPMI MF MB VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper inverter
XNMI MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper inverter
XPK1 KP MF VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, closed while CLK is high
XPK2 MB CLKB KP VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XNK2 MB CLK KN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XNK1 KN MF MFOOT VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XNMV MFOOT VAOK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate at Vmax once Va is up, so it slows neither stack
XPMV MB VAOK VA VA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate 0.4 to 0.6 V above Va once Va is up, so off deep

* SLAVE, OPEN WHILE CLK IS HIGH
* The keeper inverter is a NAND with VAOK, so SLB is high and the keeper holds SL low while Va comes up.
XPS1 SP MB VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XPS2 SL CLKB SP VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XNS2 SL CLK SN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XNS1 SN MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clocked inverter
XPSI SLB SL VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper inverter
XNSI SLB SL SFOOT VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper inverter
XNSV SFOOT VAOK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNMV
XPSV SLB VAOK VA VA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XPMV
XPL1 LP SLB VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, closed while CLK is low
XPL2 SL CLK LP VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XNL2 SL CLKB LN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XNL1 LN SLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper

* OUTPUT
XPO AOR SLB VA VA sg13_lv_pmos w=0.30u l=0.30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ control input and the load select
XNO AOR SLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XPO
.ends
