supply selector VMC settling on the drawn cell block

* SUPPLIES
vva VA 0 {vdd}
vvmax VMAX 0 {vmax}
vtb VA_TB 0 {vdd}
vtbmax VMAX_TB 0 {vmax}

* INPUTS
vrd RD_IN 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
xbr RD RD_IN VA_TB 0 sg13g2_buf_2
xbw WR 0 VA_TB 0 sg13g2_buf_2
xbok VAOK VMAX_TB VMAX_TB 0 sg13g2_buf_2

* BLOCK
* Every bitline sits on one precharged node and every local wordline on one driver held low,
* so the array's own cells and mesh are the whole VMC load.
x1 BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP BLP LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL LWL RD WR VAOK VA VMAX VWL VMC RDYB 0 cell_block

* LOADS
* 16 precharge pMOS at about 5 kohm each, 16 wordline drivers pulling down at about 3 kohm each.
rpch BLP VA_TB 310
rlwl LWL 0 190
c_vwl VWL 0 40f

* CELL STATES
* Checkerboard, so that no cell starts at its metastable point.
.ic
+ v(x1.xc0_0.q)=0 v(x1.xc0_0.qb)=0.7 v(x1.xc0_1.q)=0.7 v(x1.xc0_1.qb)=0
+ v(x1.xc0_2.q)=0 v(x1.xc0_2.qb)=0.7 v(x1.xc0_3.q)=0.7 v(x1.xc0_3.qb)=0
+ v(x1.xc0_4.q)=0 v(x1.xc0_4.qb)=0.7 v(x1.xc0_5.q)=0.7 v(x1.xc0_5.qb)=0
+ v(x1.xc0_6.q)=0 v(x1.xc0_6.qb)=0.7 v(x1.xc0_7.q)=0.7 v(x1.xc0_7.qb)=0
+ v(x1.xc1_0.q)=0.7 v(x1.xc1_0.qb)=0 v(x1.xc1_1.q)=0 v(x1.xc1_1.qb)=0.7
+ v(x1.xc1_2.q)=0.7 v(x1.xc1_2.qb)=0 v(x1.xc1_3.q)=0 v(x1.xc1_3.qb)=0.7
+ v(x1.xc1_4.q)=0.7 v(x1.xc1_4.qb)=0 v(x1.xc1_5.q)=0 v(x1.xc1_5.qb)=0.7
+ v(x1.xc1_6.q)=0.7 v(x1.xc1_6.qb)=0 v(x1.xc1_7.q)=0 v(x1.xc1_7.qb)=0.7
+ v(x1.xc2_0.q)=0 v(x1.xc2_0.qb)=0.7 v(x1.xc2_1.q)=0.7 v(x1.xc2_1.qb)=0
+ v(x1.xc2_2.q)=0 v(x1.xc2_2.qb)=0.7 v(x1.xc2_3.q)=0.7 v(x1.xc2_3.qb)=0
+ v(x1.xc2_4.q)=0 v(x1.xc2_4.qb)=0.7 v(x1.xc2_5.q)=0.7 v(x1.xc2_5.qb)=0
+ v(x1.xc2_6.q)=0 v(x1.xc2_6.qb)=0.7 v(x1.xc2_7.q)=0.7 v(x1.xc2_7.qb)=0
+ v(x1.xc3_0.q)=0.7 v(x1.xc3_0.qb)=0 v(x1.xc3_1.q)=0 v(x1.xc3_1.qb)=0.7
+ v(x1.xc3_2.q)=0.7 v(x1.xc3_2.qb)=0 v(x1.xc3_3.q)=0 v(x1.xc3_3.qb)=0.7
+ v(x1.xc3_4.q)=0.7 v(x1.xc3_4.qb)=0 v(x1.xc3_5.q)=0 v(x1.xc3_5.qb)=0.7
+ v(x1.xc3_6.q)=0.7 v(x1.xc3_6.qb)=0 v(x1.xc3_7.q)=0 v(x1.xc3_7.qb)=0.7
+ v(x1.xc4_0.q)=0 v(x1.xc4_0.qb)=0.7 v(x1.xc4_1.q)=0.7 v(x1.xc4_1.qb)=0
+ v(x1.xc4_2.q)=0 v(x1.xc4_2.qb)=0.7 v(x1.xc4_3.q)=0.7 v(x1.xc4_3.qb)=0
+ v(x1.xc4_4.q)=0 v(x1.xc4_4.qb)=0.7 v(x1.xc4_5.q)=0.7 v(x1.xc4_5.qb)=0
+ v(x1.xc4_6.q)=0 v(x1.xc4_6.qb)=0.7 v(x1.xc4_7.q)=0.7 v(x1.xc4_7.qb)=0
+ v(x1.xc5_0.q)=0.7 v(x1.xc5_0.qb)=0 v(x1.xc5_1.q)=0 v(x1.xc5_1.qb)=0.7
+ v(x1.xc5_2.q)=0.7 v(x1.xc5_2.qb)=0 v(x1.xc5_3.q)=0 v(x1.xc5_3.qb)=0.7
+ v(x1.xc5_4.q)=0.7 v(x1.xc5_4.qb)=0 v(x1.xc5_5.q)=0 v(x1.xc5_5.qb)=0.7
+ v(x1.xc5_6.q)=0.7 v(x1.xc5_6.qb)=0 v(x1.xc5_7.q)=0 v(x1.xc5_7.qb)=0.7
+ v(x1.xc6_0.q)=0 v(x1.xc6_0.qb)=0.7 v(x1.xc6_1.q)=0.7 v(x1.xc6_1.qb)=0
+ v(x1.xc6_2.q)=0 v(x1.xc6_2.qb)=0.7 v(x1.xc6_3.q)=0.7 v(x1.xc6_3.qb)=0
+ v(x1.xc6_4.q)=0 v(x1.xc6_4.qb)=0.7 v(x1.xc6_5.q)=0.7 v(x1.xc6_5.qb)=0
+ v(x1.xc6_6.q)=0 v(x1.xc6_6.qb)=0.7 v(x1.xc6_7.q)=0.7 v(x1.xc6_7.qb)=0
+ v(x1.xc7_0.q)=0.7 v(x1.xc7_0.qb)=0 v(x1.xc7_1.q)=0 v(x1.xc7_1.qb)=0.7
+ v(x1.xc7_2.q)=0.7 v(x1.xc7_2.qb)=0 v(x1.xc7_3.q)=0 v(x1.xc7_3.qb)=0.7
+ v(x1.xc7_4.q)=0.7 v(x1.xc7_4.qb)=0 v(x1.xc7_5.q)=0 v(x1.xc7_5.qb)=0.7
+ v(x1.xc7_6.q)=0.7 v(x1.xc7_6.qb)=0 v(x1.xc7_7.q)=0 v(x1.xc7_7.qb)=0.7
+ v(x1.xc8_0.q)=0 v(x1.xc8_0.qb)=0.7 v(x1.xc8_1.q)=0.7 v(x1.xc8_1.qb)=0
+ v(x1.xc8_2.q)=0 v(x1.xc8_2.qb)=0.7 v(x1.xc8_3.q)=0.7 v(x1.xc8_3.qb)=0
+ v(x1.xc8_4.q)=0 v(x1.xc8_4.qb)=0.7 v(x1.xc8_5.q)=0.7 v(x1.xc8_5.qb)=0
+ v(x1.xc8_6.q)=0 v(x1.xc8_6.qb)=0.7 v(x1.xc8_7.q)=0.7 v(x1.xc8_7.qb)=0
+ v(x1.xc9_0.q)=0.7 v(x1.xc9_0.qb)=0 v(x1.xc9_1.q)=0 v(x1.xc9_1.qb)=0.7
+ v(x1.xc9_2.q)=0.7 v(x1.xc9_2.qb)=0 v(x1.xc9_3.q)=0 v(x1.xc9_3.qb)=0.7
+ v(x1.xc9_4.q)=0.7 v(x1.xc9_4.qb)=0 v(x1.xc9_5.q)=0 v(x1.xc9_5.qb)=0.7
+ v(x1.xc9_6.q)=0.7 v(x1.xc9_6.qb)=0 v(x1.xc9_7.q)=0 v(x1.xc9_7.qb)=0.7
+ v(x1.xc10_0.q)=0 v(x1.xc10_0.qb)=0.7 v(x1.xc10_1.q)=0.7 v(x1.xc10_1.qb)=0
+ v(x1.xc10_2.q)=0 v(x1.xc10_2.qb)=0.7 v(x1.xc10_3.q)=0.7 v(x1.xc10_3.qb)=0
+ v(x1.xc10_4.q)=0 v(x1.xc10_4.qb)=0.7 v(x1.xc10_5.q)=0.7 v(x1.xc10_5.qb)=0
+ v(x1.xc10_6.q)=0 v(x1.xc10_6.qb)=0.7 v(x1.xc10_7.q)=0.7 v(x1.xc10_7.qb)=0
+ v(x1.xc11_0.q)=0.7 v(x1.xc11_0.qb)=0 v(x1.xc11_1.q)=0 v(x1.xc11_1.qb)=0.7
+ v(x1.xc11_2.q)=0.7 v(x1.xc11_2.qb)=0 v(x1.xc11_3.q)=0 v(x1.xc11_3.qb)=0.7
+ v(x1.xc11_4.q)=0.7 v(x1.xc11_4.qb)=0 v(x1.xc11_5.q)=0 v(x1.xc11_5.qb)=0.7
+ v(x1.xc11_6.q)=0.7 v(x1.xc11_6.qb)=0 v(x1.xc11_7.q)=0 v(x1.xc11_7.qb)=0.7
+ v(x1.xc12_0.q)=0 v(x1.xc12_0.qb)=0.7 v(x1.xc12_1.q)=0.7 v(x1.xc12_1.qb)=0
+ v(x1.xc12_2.q)=0 v(x1.xc12_2.qb)=0.7 v(x1.xc12_3.q)=0.7 v(x1.xc12_3.qb)=0
+ v(x1.xc12_4.q)=0 v(x1.xc12_4.qb)=0.7 v(x1.xc12_5.q)=0.7 v(x1.xc12_5.qb)=0
+ v(x1.xc12_6.q)=0 v(x1.xc12_6.qb)=0.7 v(x1.xc12_7.q)=0.7 v(x1.xc12_7.qb)=0
+ v(x1.xc13_0.q)=0.7 v(x1.xc13_0.qb)=0 v(x1.xc13_1.q)=0 v(x1.xc13_1.qb)=0.7
+ v(x1.xc13_2.q)=0.7 v(x1.xc13_2.qb)=0 v(x1.xc13_3.q)=0 v(x1.xc13_3.qb)=0.7
+ v(x1.xc13_4.q)=0.7 v(x1.xc13_4.qb)=0 v(x1.xc13_5.q)=0 v(x1.xc13_5.qb)=0.7
+ v(x1.xc13_6.q)=0.7 v(x1.xc13_6.qb)=0 v(x1.xc13_7.q)=0 v(x1.xc13_7.qb)=0.7
+ v(x1.xc14_0.q)=0 v(x1.xc14_0.qb)=0.7 v(x1.xc14_1.q)=0.7 v(x1.xc14_1.qb)=0
+ v(x1.xc14_2.q)=0 v(x1.xc14_2.qb)=0.7 v(x1.xc14_3.q)=0.7 v(x1.xc14_3.qb)=0
+ v(x1.xc14_4.q)=0 v(x1.xc14_4.qb)=0.7 v(x1.xc14_5.q)=0.7 v(x1.xc14_5.qb)=0
+ v(x1.xc14_6.q)=0 v(x1.xc14_6.qb)=0.7 v(x1.xc14_7.q)=0.7 v(x1.xc14_7.qb)=0
+ v(x1.xc15_0.q)=0.7 v(x1.xc15_0.qb)=0 v(x1.xc15_1.q)=0 v(x1.xc15_1.qb)=0.7
+ v(x1.xc15_2.q)=0.7 v(x1.xc15_2.qb)=0 v(x1.xc15_3.q)=0 v(x1.xc15_3.qb)=0.7
+ v(x1.xc15_4.q)=0.7 v(x1.xc15_4.qb)=0 v(x1.xc15_5.q)=0 v(x1.xc15_5.qb)=0.7
+ v(x1.xc15_6.q)=0.7 v(x1.xc15_6.qb)=0 v(x1.xc15_7.q)=0 v(x1.xc15_7.qb)=0.7

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 30n
let vm = v(vmax)[0]
let va_half = v(va)[0] / 2
let vm_near = vm - 0.03

meas tran t_rd_on when v(rd)=$&va_half rise=1
meas tran t_vmc_up when v(vmc)=$&vm_near rise=1 td=$&t_rd_on
let vmc_settle_ns = (t_vmc_up - t_rd_on) * 1e9

echo "vmc_settle_ns = $&vmc_settle_ns"
.endc
.end
