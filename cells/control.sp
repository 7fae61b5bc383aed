.subckt control CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 ASSIST_OFF
+ S0_0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RA0 RA1 RA2 RA3 DEC_EN WLEN0 WLEN1 PCHB0 PCHB1 RD0 RD1 WR0 WR1
+ WE0 WE1 SAE0 SAE1 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VAOK VA VSS

* INPUT REGISTERS
XICEN CENB CEN VA VSS sg13g2_inv_1
XRBUSY BUSY CLK CENB BUSYRB VA VSS sg13g2_dfrbpq_1
XRWEN WENR CLK WEN VA VA VSS sg13g2_dfrbpq_1
XRA0 RA0 CLK A0 VA VA VSS sg13g2_dfrbpq_1
XRA1 RA1 CLK A1 VA VA VSS sg13g2_dfrbpq_1
XRA2 RA2 CLK A2 VA VA VSS sg13g2_dfrbpq_1
XRA3 RA3 CLK A3 VA VA VSS sg13g2_dfrbpq_1
XRA4 A4R CLK A4 VA VA VSS sg13g2_dfrbpq_1
XRD0 DR0 CLK D0 VA VA VSS sg13g2_dfrbpq_1
XRD1 DR1 CLK D1 VA VA VSS sg13g2_dfrbpq_1
XRD2 DR2 CLK D2 VA VA VSS sg13g2_dfrbpq_1
XRD3 DR3 CLK D3 VA VA VSS sg13g2_dfrbpq_1
XRD4 DR4 CLK D4 VA VA VSS sg13g2_dfrbpq_1
XRD5 DR5 CLK D5 VA VA VSS sg13g2_dfrbpq_1
XRD6 DR6 CLK D6 VA VA VSS sg13g2_dfrbpq_1
XRD7 DR7 CLK D7 VA VA VSS sg13g2_dfrbpq_1

* ASSIST-OFF REGISTER
* Loads the pin only on an edge that captures CEN high, so the mode can never change inside an access.
XMAO AOD AOR ASSIST_OFF CEN VA VSS sg13g2_mux2_1
XRAO AOR CLK AOD VA VA VSS sg13g2_dfrbpq_1

* DECODES
XIWR WRITE WENR VA VSS sg13g2_inv_1
XIAO ASN AOR VA VSS sg13g2_inv_1
XBA4 SEL1 A4R VA VSS sg13g2_buf_2
XIA4 SEL0 A4R VA VSS sg13g2_inv_2
XBBZ BUSYD BUSY VA VSS sg13g2_buf_4

* TIMING CHAIN
* BUSY to TAP1 covers the selector settling, TAP1 to TAP2 the bitline split or the write pulse,
* TAP2Q the sense latch, and TAP2Q to TAP3 the slowest local wordline fall before the access ends.
XT1 N1 BUSY VA VSS sg13g2_dlygate4sd3_1
XT2 TAP1 N1 VA VSS sg13g2_dlygate4sd3_1
XT3 N3 TAP1 VA VSS sg13g2_dlygate4sd3_1
XT4 N4 N3 VA VSS sg13g2_dlygate4sd3_1
XT5 TAP2 N4 VA VSS sg13g2_dlygate4sd3_1
XT6 TAP2Q TAP2 VA VSS sg13g2_dlygate4sd1_1
XT7 N7 TAP2Q VA VSS sg13g2_dlygate4sd3_1
XT8 TAP3 N7 VA VSS sg13g2_dlygate4sd3_1
XIDN DONEB TAP3 VA VSS sg13g2_inv_1
* BUSY is held reset until VAOK, so no half-powered access reaches the selectors when they start to follow RD and WR.
XRST BUSYRB DONEB VAOK VA VSS sg13g2_and2_1
XID2 TAP2B TAP2 VA VSS sg13g2_inv_1

* BLOCK CONTROLS
XEN DEC_EN BUSYD VA VSS sg13g2_buf_2
XPC0 PCHB0 BUSYD SEL0 VA VSS sg13g2_and2_2
XPC1 PCHB1 BUSYD SEL1 VA VSS sg13g2_and2_2
XRS0 RD0 BUSYD WENR SEL0 ASN VA VSS sg13g2_and4_1
XRS1 RD1 BUSYD WENR SEL1 ASN VA VSS sg13g2_and4_1
XWS0 WR0 BUSYD WRITE SEL0 ASN VA VSS sg13g2_and4_1
XWS1 WR1 BUSYD WRITE SEL1 ASN VA VSS sg13g2_and4_1
XWE0 WEN0 BUSYD WRITE SEL0 VA VSS sg13g2_and3_1
XWE1 WEN1 BUSYD WRITE SEL1 VA VSS sg13g2_and3_1
XBWE0 WE0 WEN0 VA VSS sg13g2_buf_4 $ 16 write-driver gates and wire
XBWE1 WE1 WEN1 VA VSS sg13g2_buf_4
XWL0 WLN0 TAP1 TAP2B SEL0 VA VSS sg13g2_and3_1
XWL1 WLN1 TAP1 TAP2B SEL1 VA VSS sg13g2_and3_1
XBWL0 WLEN0 WLN0 VA VSS sg13g2_buf_4 $ 16 wordline-driver NAND inputs
XBWL1 WLEN1 WLN1 VA VSS sg13g2_buf_4
XSA0 SAN0 TAP2 BUSYD WENR SEL0 VA VSS sg13g2_and4_1
XSA1 SAN1 TAP2 BUSYD WENR SEL1 VA VSS sg13g2_and4_1
* A sharp SAE edge sets the sense amplifiers' resolve time at ss.
XBSA0 SAE0 SAN0 VA VSS sg13g2_buf_8
XBSA1 SAE1 SAN1 VA VSS sg13g2_buf_8
XLAT LAT TAP2Q BUSYD WENR VA VSS sg13g2_and3_1

* OUTPUT MUX, LATCH AND DRIVERS
XM0 M0 S0_0 S1_0 SEL1 VA VSS sg13g2_mux2_1
XM1 M1 S0_1 S1_1 SEL1 VA VSS sg13g2_mux2_1
XM2 M2 S0_2 S1_2 SEL1 VA VSS sg13g2_mux2_1
XM3 M3 S0_3 S1_3 SEL1 VA VSS sg13g2_mux2_1
XM4 M4 S0_4 S1_4 SEL1 VA VSS sg13g2_mux2_1
XM5 M5 S0_5 S1_5 SEL1 VA VSS sg13g2_mux2_1
XM6 M6 S0_6 S1_6 SEL1 VA VSS sg13g2_mux2_1
XM7 M7 S0_7 S1_7 SEL1 VA VSS sg13g2_mux2_1
XL0 L0 M0 LAT VA VSS sg13g2_dlhq_1
XL1 L1 M1 LAT VA VSS sg13g2_dlhq_1
XL2 L2 M2 LAT VA VSS sg13g2_dlhq_1
XL3 L3 M3 LAT VA VSS sg13g2_dlhq_1
XL4 L4 M4 LAT VA VSS sg13g2_dlhq_1
XL5 L5 M5 LAT VA VSS sg13g2_dlhq_1
XL6 L6 M6 LAT VA VSS sg13g2_dlhq_1
XL7 L7 M7 LAT VA VSS sg13g2_dlhq_1
XQ0 Q0 L0 VA VSS sg13g2_buf_2
XQ1 Q1 L1 VA VSS sg13g2_buf_2
XQ2 Q2 L2 VA VSS sg13g2_buf_2
XQ3 Q3 L3 VA VSS sg13g2_buf_2
XQ4 Q4 L4 VA VSS sg13g2_buf_2
XQ5 Q5 L5 VA VSS sg13g2_buf_2
XQ6 Q6 L6 VA VSS sg13g2_buf_2
XQ7 Q7 L7 VA VSS sg13g2_buf_2
.ends
