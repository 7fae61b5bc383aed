supply selector settling, charge per read and VAOK hold

* SUPPLIES
vva VA 0 {vdd}
vvmax VMAX 0 {vmax}
vtb VA_TB 0 {vdd}
vtbmax VMAX_TB 0 {vmax}

* INPUTS
vrd RD_IN 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vwr WR_IN 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
xbr RD RD_IN VA_TB 0 sg13g2_buf_2
xbw WR WR_IN VA_TB 0 sg13g2_buf_2
xbok VAOK VMAX_TB VMAX_TB 0 sg13g2_buf_2
xblow VAOK_LOW 0 VMAX_TB 0 sg13g2_buf_2

* SELECTORS
* x2 sees the same requests with VAOK held low and must keep both supplies on Va.
x1 RD WR VAOK VA_X1 VMAX_X1 VMC VWL RDYB 0 supply_selector
vmeas_va VA VA_X1 0
vmeas_vmax VMAX VMAX_X1 0
x2 RD WR VAOK_LOW VA VMAX VMC_HOLD VWL_HOLD RDYB_HOLD 0 supply_selector

* SUPPLY LOADS
* 128 cells at about 0.5 fF each and 60 fF of mesh on VMC, 16 wordline drivers on VWL.
c_vmc VMC 0 124f
c_vwl VWL 0 40f
c_vmc_hold VMC_HOLD 0 124f
c_vwl_hold VWL_HOLD 0 40f

.control
option method=gear reltol=1e-4
tran 0.2n 75n
let va = v(va)[0]
let vm = v(vmax)[0]
let va_half = va / 2
let vm_near = vm - 0.03
let va_near = va + 0.03

meas tran t_rd_on when v(rd)=$&va_half rise=1
meas tran t_rd_off when v(rd)=$&va_half fall=1
meas tran t_vmc_up when v(vmc)=$&vm_near rise=1 td=$&t_rd_on
meas tran t_vmc_down when v(vmc)=$&va_near fall=1 td=$&t_rd_off
let vmc_up_ns = (t_vmc_up - t_rd_on) * 1e9
let vmc_down_ns = (t_vmc_down - t_rd_off) * 1e9

meas tran t_wr_on when v(wr)=$&va_half rise=1
meas tran t_wr_off when v(wr)=$&va_half fall=1
meas tran t_vwl_up when v(vwl)=$&vm_near rise=1 td=$&t_wr_on
meas tran t_vwl_down when v(vwl)=$&va_near fall=1 td=$&t_wr_off
let vwl_up_ns = (t_vwl_up - t_wr_on) * 1e9
let vwl_down_ns = (t_vwl_down - t_wr_off) * 1e9

* charge per read pulse of x1
meas tran q_vmax integ i(vmeas_vmax) from=3n to=35n
meas tran q_va integ i(vmeas_va) from=3n to=35n
let q_vmax_fc = q_vmax * 1e15
let q_va_fc = q_va * 1e15

* idle current of both selectors after the write
meas tran i_vmax_idle avg i(vvmax) from=70n to=75n
meas tran i_va_idle avg i(vva) from=70n to=75n
let idle_na = (abs(i_vmax_idle) + abs(i_va_idle)) * 1e9

* held selector
meas tran hold_vmc_max max v(vmc_hold) from=1n to=75n
meas tran hold_vwl_max max v(vwl_hold) from=1n to=75n
let hold_rise_mv = (max(hold_vmc_max, hold_vwl_max) - va) * 1e3

echo "vmc_up_ns = $&vmc_up_ns"
echo "vmc_down_ns = $&vmc_down_ns"
echo "vwl_up_ns = $&vwl_up_ns"
echo "vwl_down_ns = $&vwl_down_ns"
echo "q_vmax_fc = $&q_vmax_fc"
echo "q_va_fc = $&q_va_fc"
echo "idle_na = $&idle_na"
echo "hold_rise_mv = $&hold_rise_mv"
.endc
.end
