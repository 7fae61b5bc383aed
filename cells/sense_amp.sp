.subckt sense_amp BL BLB SAE OUT VA VSS
XNT TAIL SAE VSS VSS sg13_lv_nmos w=2.00u l=0.30u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
XNIL XL BL TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNIR XR BLB TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNCL SL SR XL VSS sg13_lv_nmos w=1.50u l=0.30u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
XNCR SR SL XR VSS sg13_lv_nmos w=1.50u l=0.30u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
XPCL SL SR VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCR SR SL VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSL SL SAE VA VA sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSR SR SAE VA VA sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPXL XL SAE VA VA sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPXR XR SAE VA VA sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPIL SLB SL VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNIL2 SLB SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPIR SRB SR VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNIR2 SRB SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPUP OUT SL VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNDN OUT SRB VSS VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPUPB OUTB SR VA VA sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
XNDNB OUTB SLB VSS VSS sg13_lv_nmos w=1.00u l=0.20u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPK OUT OUTB VA VA sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNK OUT OUTB VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPKB OUTB OUT VA VA sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNKB OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
