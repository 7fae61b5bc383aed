.subckt level_shifter IN VA VHI OUT OUTB VSS
* INPUT INVERTER
XPI INB IN VA VA sg13_lv_pmos w=0.60u l=0.20u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.20 um leaks a third of 0.13 um at ff 70 C
XNI INB IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ balances XPI at Va 0.7 V

* PULL-DOWN PAIR
* Drawn at 0.13 um, because at 0.20 um the halo triples the off current at ff 70 C and the off side sees all of VHI.
XN1 OUTB IN VSS VSS sg13_lv_nmos w=1.30u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ flips within 1.5 ns at ss and sf 0 C, VHI 1.32 V
XN2 OUT INB VSS VSS sg13_lv_nmos w=1.30u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ same as XN1

* CROSS-COUPLED LOADS
XP1 OUTB OUT VHI VHI sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, 20 uA at 1.32 V gate drive
XP2 OUT OUTB VHI VHI sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XP1
.ends
