sense margin bench: bitline split at SAE on one column under mismatch, with the real SAE timing

* SUPPLIES
* Both rails are up from the start and VAOK is held at Vmax, because the bench reads one word and
* does not cover power-up.
VVMAX VMAX_SRC 0 {vmax}
RVMAX VMAX_SRC VMAX 1
VVA VA_SRC 0 {vdd}
RVA VA_SRC VA 1
VTB VA_TB 0 {vdd}
RVAOK VMAX VAOK 1k

* STIMULUS
* One read of row 15 in block 0. Ideal steps feed sg13g2 buffers on the bench supply VA_TB.
VS_CLK S_CLK 0 pwl(0 0 5n 0 5.1n {vdd})
XB_CLK CLK S_CLK VA_TB 0 sg13g2_buf_2
VS_LOW S_LOW 0 0
VS_HIGH S_HIGH 0 {vdd}
XB_CEN CEN S_LOW VA_TB 0 sg13g2_buf_2
XB_WEN WEN S_HIGH VA_TB 0 sg13g2_buf_2
XB_A0 A0 S_HIGH VA_TB 0 sg13g2_buf_2
XB_A1 A1 S_HIGH VA_TB 0 sg13g2_buf_2
XB_A2 A2 S_HIGH VA_TB 0 sg13g2_buf_2
XB_A3 A3 S_HIGH VA_TB 0 sg13g2_buf_2
XB_A4 A4 S_LOW VA_TB 0 sg13g2_buf_2
XB_D0 D0 S_LOW VA_TB 0 sg13g2_buf_2
XB_D1 D1 S_LOW VA_TB 0 sg13g2_buf_2
XB_D2 D2 S_LOW VA_TB 0 sg13g2_buf_2
XB_D3 D3 S_LOW VA_TB 0 sg13g2_buf_2
XB_D4 D4 S_LOW VA_TB 0 sg13g2_buf_2
XB_D5 D5 S_LOW VA_TB 0 sg13g2_buf_2
XB_D6 D6 S_LOW VA_TB 0 sg13g2_buf_2
XB_D7 D7 S_LOW VA_TB 0 sg13g2_buf_2

* CONTROL AND DECODE
* The gated rail is joined to VA, because the bench reads one word of a macro that is already awake.
* AWAKE is held low for the first 0.5 ns, as the standby switch holds it until VAP has settled, so every
* block register starts reset whatever state the mismatch draw leaves in the flops. The release comes
* early because BUSY's reset takes about 3 ns to clear at ss, 0 C, and must clear before the clock.
* The assist-off register's output is held low.
XCTL CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 AOR RDYB0 RDYB1
+ OUT S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7
+ M0 M1 M2 M3 M4 M5 M6 M7 LAT RA0 RA1 RA2 RA3 DEC_EN WLEN0 WLEN1 PCHC0 PCHC1 RD0 RD1 WR0 WR1
+ WE0 WE1 SAE0 SAE1 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 BUSY AWAKE VA 0 control
XPG0 PCHC0 0 PCHB0 VA 0 precharge_gate
XPG1 PCHC1 0 PCHB1 VA 0 precharge_gate
VAWAKE AWAKE_SRC 0 pwl(0 0 0.5n 0 0.6n {vdd})
XB_AWAKE AWAKE AWAKE_SRC VA_TB 0 sg13g2_buf_2
RAOR AOR 0 1k
RRDYB1 RDYB1 0 1k $ block 1 is left out and never read
XDEC RA0 RA1 RA2 RA3 DEC_EN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13
+ GWL14 GWL15 VA 0 row_decoder
RS0_1 S0_1 0 1k
RS0_2 S0_2 0 1k
RS0_3 S0_3 0 1k
RS0_4 S0_4 0 1k
RS0_5 S0_5 0 1k
RS0_6 S0_6 0 1k
RS0_7 S0_7 0 1k
RS1_0 S1_0 0 1k
RS1_1 S1_1 0 1k
RS1_2 S1_2 0 1k
RS1_3 S1_3 0 1k
RS1_4 S1_4 0 1k
RS1_5 S1_5 0 1k
RS1_6 S1_6 0 1k
RS1_7 S1_7 0 1k

* CONTROL LOADS
* Gate loads of the parts of both blocks left out, taken at 9 fF/um2 of gate plus overlap.
CWLEN0 WLEN0 0 45f $ 15 other wordline-driver enable inputs
CWLEN1 WLEN1 0 48f $ 16 wordline-driver enable inputs of block 1
CPCHB0 PCHB0 0 17.5f $ 7 other precharge gates
CPCHB1 PCHB1 0 20f $ 8 precharge gates of block 1
CWE0 WE0 0 77f $ 7 other write-driver enable pairs
CWE1 WE1 0 88f $ 8 write-driver enable pairs of block 1
CSAE0 SAE0 0 10f $ SAE wire across the block
CSAE1 SAE1 0 74f $ 8 sense amplifiers of block 1 and the wire
CDR0 DR0 0 2f $ block 1 write-driver data input

* GLOBAL WORDLINES
* Wire from the tiling estimate, plus the block 1 driver input on the row read.
CGWL0 GWL0 0 12.32f
CGWL1 GWL1 0 12.32f
CGWL2 GWL2 0 12.32f
CGWL3 GWL3 0 12.32f
CGWL4 GWL4 0 12.32f
CGWL5 GWL5 0 12.32f
CGWL6 GWL6 0 12.32f
CGWL7 GWL7 0 12.32f
CGWL8 GWL8 0 12.32f
CGWL9 GWL9 0 12.32f
CGWL10 GWL10 0 12.32f
CGWL11 GWL11 0 12.32f
CGWL12 GWL12 0 12.32f
CGWL13 GWL13 0 12.32f
CGWL14 GWL14 0 12.32f
CGWL15 GWL15 0 15.3f $ wire and the block 1 driver input

* BLOCK 0 SUPPLIES
XSEL RD0 WR0 VAOK VA VMAX VMC VWL RDYB0 0 supply_selector
CVMC VMC 0 101f $ mesh wire 45.12 fF and the supply junctions of the seven other columns, 112 cells at 0.5 fF
CVWL VWL 0 37f $ wire 7.12 fF and 15 other wordline-driver supplies

* ROW 15 WORDLINE
XWL GWL15 WLEN0 LWL VA VWL VMAX 0 wl_driver
CLWL LWL 0 8.66f $ wire 5.16 fF and the access gates of seven other cells

* COLUMN 0
* Row 15 holds 0 on BL's side and every other row holds the opposite value, so their access leakage
* pulls BLB down against the split.
XC0 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC1 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC2 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC3 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC4 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC5 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC6 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC7 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC8 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC9 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC10 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC11 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC12 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC13 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC14 BL BLB LWL_OFF VMC VMAX 0 bitcell
XC15 BL BLB LWL VMC VMAX 0 bitcell
RLWL_OFF LWL_OFF 0 1k $ local wordlines of the other rows, held low by their drivers
CBL BL 0 7.12f
CBLB BLB 0 7.12f
XPC BL BLB PCHB0 VA 0 precharge
XWD DR0 WE0 BL BLB VA VA 0 write_driver
XSA BL BLB SAE0 OUT VA 0 sense_amp

* OTHER SENSE AMPLIFIERS OF THE BLOCK
* They load SAE0 with their own gates. Their bitlines sit at Va.
XSA1 VA VA SAE0 OUT1 VA 0 sense_amp
XSA2 VA VA SAE0 OUT2 VA 0 sense_amp
XSA3 VA VA SAE0 OUT3 VA 0 sense_amp
XSA4 VA VA SAE0 OUT4 VA 0 sense_amp
XSA5 VA VA SAE0 OUT5 VA 0 sense_amp
XSA6 VA VA SAE0 OUT6 VA 0 sense_amp
XSA7 VA VA SAE0 OUT7 VA 0 sense_amp

* INITIAL STATE
.ic v(busy)=0 v(xc15.q)=0 v(xc0.qb)=0 v(xc1.qb)=0 v(xc2.qb)=0 v(xc3.qb)=0 v(xc4.qb)=0 v(xc5.qb)=0
+ v(xc6.qb)=0 v(xc7.qb)=0 v(xc8.qb)=0 v(xc9.qb)=0 v(xc10.qb)=0 v(xc11.qb)=0 v(xc12.qb)=0 v(xc13.qb)=0
+ v(xc14.qb)=0
* Every register starts with Q low and every output keeper set, so that the operating point finds no latch
* at its metastable point. The column's own keeper starts high, so that read_right shows the amplifier drove it.
.ic v(XCTL.XRBUSY.net5)=0 v(XCTL.XRBUSY.net3)=0 v(XCTL.XRBUSY.net2)={vdd} v(XCTL.XRBUSY.net1)={vdd}
+ v(XCTL.XRWEN.net5)=0 v(XCTL.XRWEN.net3)=0 v(XCTL.XRWEN.net2)={vdd} v(XCTL.XRWEN.net1)={vdd}
+ v(XCTL.XRA0.net5)=0 v(XCTL.XRA0.net3)=0 v(XCTL.XRA0.net2)={vdd} v(XCTL.XRA0.net1)={vdd}
+ v(XCTL.XRA1.net5)=0 v(XCTL.XRA1.net3)=0 v(XCTL.XRA1.net2)={vdd} v(XCTL.XRA1.net1)={vdd}
+ v(XCTL.XRA2.net5)=0 v(XCTL.XRA2.net3)=0 v(XCTL.XRA2.net2)={vdd} v(XCTL.XRA2.net1)={vdd}
+ v(XCTL.XRA3.net5)=0 v(XCTL.XRA3.net3)=0 v(XCTL.XRA3.net2)={vdd} v(XCTL.XRA3.net1)={vdd}
+ v(XCTL.XRA4.net5)=0 v(XCTL.XRA4.net3)=0 v(XCTL.XRA4.net2)={vdd} v(XCTL.XRA4.net1)={vdd}
+ v(XCTL.XRD0.net5)=0 v(XCTL.XRD0.net3)=0 v(XCTL.XRD0.net2)={vdd} v(XCTL.XRD0.net1)={vdd}
+ v(XCTL.XRD1.net5)=0 v(XCTL.XRD1.net3)=0 v(XCTL.XRD1.net2)={vdd} v(XCTL.XRD1.net1)={vdd}
+ v(XCTL.XRD2.net5)=0 v(XCTL.XRD2.net3)=0 v(XCTL.XRD2.net2)={vdd} v(XCTL.XRD2.net1)={vdd}
+ v(XCTL.XRD3.net5)=0 v(XCTL.XRD3.net3)=0 v(XCTL.XRD3.net2)={vdd} v(XCTL.XRD3.net1)={vdd}
+ v(XCTL.XRD4.net5)=0 v(XCTL.XRD4.net3)=0 v(XCTL.XRD4.net2)={vdd} v(XCTL.XRD4.net1)={vdd}
+ v(XCTL.XRD5.net5)=0 v(XCTL.XRD5.net3)=0 v(XCTL.XRD5.net2)={vdd} v(XCTL.XRD5.net1)={vdd}
+ v(XCTL.XRD6.net5)=0 v(XCTL.XRD6.net3)=0 v(XCTL.XRD6.net2)={vdd} v(XCTL.XRD6.net1)={vdd}
+ v(XCTL.XRD7.net5)=0 v(XCTL.XRD7.net3)=0 v(XCTL.XRD7.net2)={vdd} v(XCTL.XRD7.net1)={vdd}
+ v(XCTL.XRACC0.net5)=0 v(XCTL.XRACC0.net3)=0 v(XCTL.XRACC0.net2)={vdd} v(XCTL.XRACC0.net1)={vdd}
+ v(XCTL.XRACC1.net5)=0 v(XCTL.XRACC1.net3)=0 v(XCTL.XRACC1.net2)={vdd} v(XCTL.XRACC1.net1)={vdd}
+ v(XCTL.XRRD0.net5)=0 v(XCTL.XRRD0.net3)=0 v(XCTL.XRRD0.net2)={vdd} v(XCTL.XRRD0.net1)={vdd}
+ v(XCTL.XRRD1.net5)=0 v(XCTL.XRRD1.net3)=0 v(XCTL.XRRD1.net2)={vdd} v(XCTL.XRRD1.net1)={vdd}
+ v(XCTL.XRWR0.net5)=0 v(XCTL.XRWR0.net3)=0 v(XCTL.XRWR0.net2)={vdd} v(XCTL.XRWR0.net1)={vdd}
+ v(XCTL.XRWR1.net5)=0 v(XCTL.XRWR1.net3)=0 v(XCTL.XRWR1.net2)={vdd} v(XCTL.XRWR1.net1)={vdd}
+ v(XCTL.XRWE0.net5)=0 v(XCTL.XRWE0.net3)=0 v(XCTL.XRWE0.net2)={vdd} v(XCTL.XRWE0.net1)={vdd}
+ v(XCTL.XRWE1.net5)=0 v(XCTL.XRWE1.net3)=0 v(XCTL.XRWE1.net2)={vdd} v(XCTL.XRWE1.net1)={vdd}
+ v(OUT)={vdd} v(XSA.OUTB)=0
+ v(OUT1)=0 v(XSA1.OUTB)={vdd}
+ v(OUT2)=0 v(XSA2.OUTB)={vdd}
+ v(OUT3)=0 v(XSA3.OUTB)={vdd}
+ v(OUT4)=0 v(XSA4.OUTB)={vdd}
+ v(OUT5)=0 v(XSA5.OUTB)={vdd}
+ v(OUT6)=0 v(XSA6.OUTB)={vdd}
+ v(OUT7)=0 v(XSA7.OUTB)={vdd}

.control
option method=gear reltol=1e-4 klu noopiter
save v(CLK) v(VA) v(SAE0) v(BL) v(BLB) v(OUT) v(xc15.q)
* The run ends 1.4 ns after the read. At ss, 0 C the bitlines are back at Va by 25.6 ns (sample 1), and every
* later nanosecond costs timepoints without moving a figure.
tran 0.2n 27n
let va_half = 0.5*v(va)[0]
meas tran t_clk when v(clk)=$&va_half rise=1
meas tran t_sae when v(sae0)=$&va_half rise=1
meas tran bl_sae find v(bl) at=$&t_sae
meas tran blb_sae find v(blb) at=$&t_sae
meas tran out_end find v(out) at=26.8n
meas tran q_end find v(xc15.q) at=26.8n
let split_mv = (blb_sae - bl_sae)*1000
let sae_ns = (t_sae - t_clk)*1e9
let read_right = (out_end lt va_half) and (q_end lt va_half)
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
echo "read_right = $&read_right"
.endc
.end
