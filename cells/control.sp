.subckt control CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 AOR RDYB0 RDYB1
+ S0_0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7
+ M0 M1 M2 M3 M4 M5 M6 M7 LAT RA0 RA1 RA2 RA3 DEC_EN WLEN0 WLEN1 PCHB0 PCHB1 RD0 RD1 WR0 WR1
+ WE0 WE1 SAE0 SAE1 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 BUSY AWAKE VAP VSS
* The whole block sits on the gated rail VAP, which is off in standby.

* INPUT DECODE
* The block requests are formed from the pins ahead of the edge, so RD and WR leave their own registers
* one clock-to-output after CLK.
XICEN CENB CEN VAP VSS sg13g2_inv_1
XIWEN WENB WEN VAP VSS sg13g2_inv_1
XIA4 A4B A4 VAP VSS sg13g2_inv_1
XIAO ASN AOR VAP VSS sg13g2_inv_1
XNA0 ACC0D CENB A4B VAP VSS sg13g2_and2_1
XNA1 ACC1D CENB A4 VAP VSS sg13g2_and2_1
XNR0 RD0D ACC0D WEN ASN VAP VSS sg13g2_and3_1
XNR1 RD1D ACC1D WEN ASN VAP VSS sg13g2_and3_1
XNW0 WR0D ACC0D WENB ASN VAP VSS sg13g2_and3_1
XNW1 WR1D ACC1D WENB ASN VAP VSS sg13g2_and3_1
XNE0 WE0D ACC0D WENB VAP VSS sg13g2_and2_1
XNE1 WE1D ACC1D WENB VAP VSS sg13g2_and2_1

* INPUT REGISTERS
XRBUSY BUSY CLK CENB BUSYRB VAP VSS sg13g2_dfrbpq_1
XRWEN WENR CLK WEN VAP VAP VSS sg13g2_dfrbpq_1
XRA0 RA0 CLK A0 VAP VAP VSS sg13g2_dfrbpq_1
XRA1 RA1 CLK A1 VAP VAP VSS sg13g2_dfrbpq_1
XRA2 RA2 CLK A2 VAP VAP VSS sg13g2_dfrbpq_1
XRA3 RA3 CLK A3 VAP VAP VSS sg13g2_dfrbpq_1
XRA4 A4R CLK A4 VAP VAP VSS sg13g2_dfrbpq_1
XRD0 DR0 CLK D0 VAP VAP VSS sg13g2_dfrbpq_1
XRD1 DR1 CLK D1 VAP VAP VSS sg13g2_dfrbpq_1
XRD2 DR2 CLK D2 VAP VAP VSS sg13g2_dfrbpq_1
XRD3 DR3 CLK D3 VAP VAP VSS sg13g2_dfrbpq_1
XRD4 DR4 CLK D4 VAP VAP VSS sg13g2_dfrbpq_1
XRD5 DR5 CLK D5 VAP VAP VSS sg13g2_dfrbpq_1
XRD6 DR6 CLK D6 VAP VAP VSS sg13g2_dfrbpq_1
XRD7 DR7 CLK D7 VAP VAP VSS sg13g2_dfrbpq_1

* BLOCK REGISTERS
* Cleared with BUSY, so precharge, WE, RD and WR all release once the chain has ended.
XRACC0 PCHB0 CLK ACC0D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRACC1 PCHB1 CLK ACC1D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRRD0 RD0 CLK RD0D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRRD1 RD1 CLK RD1D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRWR0 WR0 CLK WR0D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRWR1 WR1 CLK WR1D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRWE0 WEQ0 CLK WE0D BUSYRB VAP VSS sg13g2_dfrbpq_1
XRWE1 WEQ1 CLK WE1D BUSYRB VAP VSS sg13g2_dfrbpq_1
XBWE0 WE0 WEQ0 VAP VSS sg13g2_buf_4 $ 16 write-driver gates and wire
XBWE1 WE1 WEQ1 VAP VSS sg13g2_buf_4

* DECODES
XBA4 SEL1 A4R VAP VSS sg13g2_buf_2
XIA4R SEL0 A4R VAP VSS sg13g2_inv_2
XBBZ BUSYD BUSY VAP VSS sg13g2_buf_4

* TIMING CHAIN
* BUSY to TAP1 covers the decode and the wordline supply's settling. A read also waits for its own selector's
* RDYB, which falls just before VMC is within 30 mV of Vmax, so that the wordline rises on a settled VMC. GO to
* TAP2 covers the split of the -3 sigma cell or the write pulse, TAP2 to TAP2Q the sense decision, and TAP2Q to
* TAP3 the slowest local wordline fall.
XT1 TAP1 BUSY VAP VSS sg13g2_dlygate4sd1_1
XIT1 TAP1B TAP1 VAP VSS sg13g2_inv_1
XGO GO RD0 RDYB0 RD1 RDYB1 TAP1B VAP VSS sg13g2_a221oi_1 $ TAP1 and neither block waiting, in one stage
XT2 N2 GO VAP VSS sg13g2_dlygate4sd3_1
XT3 TAP2 N2 VAP VSS sg13g2_dlygate4sd3_1
XT4 TAP2Q TAP2 VAP VSS sg13g2_dlygate4sd1_1
XT5 TAP3 TAP2Q VAP VSS sg13g2_dlygate4sd3_1
XIDN DONEB TAP3 VAP VSS sg13g2_inv_1
* BUSY is held reset until the standby switch reports VAP settled, so the domain never wakes into an access.
XRST BUSYRB DONEB AWAKE VAP VSS sg13g2_and2_1
XID2 TAP2B TAP2 VAP VSS sg13g2_inv_1

* BLOCK CONTROLS
XEN DEC_EN BUSYD VAP VSS sg13g2_buf_2
XWL0 WLN0 GO TAP2B SEL0 VAP VSS sg13g2_and3_1
XWL1 WLN1 GO TAP2B SEL1 VAP VSS sg13g2_and3_1
XBWL0 WLEN0 WLN0 VAP VSS sg13g2_buf_4 $ 16 wordline-driver inputs
XBWL1 WLEN1 WLN1 VAP VSS sg13g2_buf_4
* The read select is formed early, so only a two-input gate lies between TAP2 and SAE.
XRS0 RSEL0 BUSYD WENR SEL0 VAP VSS sg13g2_and3_1
XRS1 RSEL1 BUSYD WENR SEL1 VAP VSS sg13g2_and3_1
XSA0 SAN0 TAP2 RSEL0 VAP VSS sg13g2_and2_2
XSA1 SAN1 TAP2 RSEL1 VAP VSS sg13g2_and2_2
* A sharp SAE edge sets the sense amplifiers' resolve time at ss.
XBSA0 SAE0 SAN0 VAP VSS sg13g2_buf_8
XBSA1 SAE1 SAN1 VAP VSS sg13g2_buf_8
XLAT LAT TAP2Q BUSYD WENR VAP VSS sg13g2_and3_1

* OUTPUT MUX
XM0 M0 S0_0 S1_0 SEL1 VAP VSS sg13g2_mux2_1
XM1 M1 S0_1 S1_1 SEL1 VAP VSS sg13g2_mux2_1
XM2 M2 S0_2 S1_2 SEL1 VAP VSS sg13g2_mux2_1
XM3 M3 S0_3 S1_3 SEL1 VAP VSS sg13g2_mux2_1
XM4 M4 S0_4 S1_4 SEL1 VAP VSS sg13g2_mux2_1
XM5 M5 S0_5 S1_5 SEL1 VAP VSS sg13g2_mux2_1
XM6 M6 S0_6 S1_6 SEL1 VAP VSS sg13g2_mux2_1
XM7 M7 S0_7 S1_7 SEL1 VAP VSS sg13g2_mux2_1
.ends
