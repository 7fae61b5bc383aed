.subckt row_decoder A0 A1 A2 A3 EN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15 VA VSS
* ADDRESS COMPLEMENTS
XI0 A0B A0 VA VSS sg13g2_inv_1
XI1 A1B A1 VA VSS sg13g2_inv_1
XI2 A2B A2 VA VSS sg13g2_inv_1
XI3 A3B A3 VA VSS sg13g2_inv_1

* PREDECODE A1:0
XP0 P0 A0 A1 VA VSS sg13g2_nor2_1
XP1 P1 A0B A1 VA VSS sg13g2_nor2_1
XP2 P2 A0 A1B VA VSS sg13g2_nor2_1
XP3 P3 A0B A1B VA VSS sg13g2_nor2_1

* PREDECODE A3:2
XR0 R0 A2 A3 VA VSS sg13g2_nor2_1
XR1 R1 A2B A3 VA VSS sg13g2_nor2_1
XR2 R2 A2 A3B VA VSS sg13g2_nor2_1
XR3 R3 A2B A3B VA VSS sg13g2_nor2_1

* GLOBAL WORDLINES
* and3_1 drives two wordline-driver NAND inputs and about 12 fF of wire across both blocks
XG0 GWL0 EN P0 R0 VA VSS sg13g2_and3_1
XG1 GWL1 EN P1 R0 VA VSS sg13g2_and3_1
XG2 GWL2 EN P2 R0 VA VSS sg13g2_and3_1
XG3 GWL3 EN P3 R0 VA VSS sg13g2_and3_1
XG4 GWL4 EN P0 R1 VA VSS sg13g2_and3_1
XG5 GWL5 EN P1 R1 VA VSS sg13g2_and3_1
XG6 GWL6 EN P2 R1 VA VSS sg13g2_and3_1
XG7 GWL7 EN P3 R1 VA VSS sg13g2_and3_1
XG8 GWL8 EN P0 R2 VA VSS sg13g2_and3_1
XG9 GWL9 EN P1 R2 VA VSS sg13g2_and3_1
XG10 GWL10 EN P2 R2 VA VSS sg13g2_and3_1
XG11 GWL11 EN P3 R2 VA VSS sg13g2_and3_1
XG12 GWL12 EN P0 R3 VA VSS sg13g2_and3_1
XG13 GWL13 EN P1 R3 VA VSS sg13g2_and3_1
XG14 GWL14 EN P2 R3 VA VSS sg13g2_and3_1
XG15 GWL15 EN P3 R3 VA VSS sg13g2_and3_1
.ends
