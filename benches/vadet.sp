va detector power-up state, threshold and settled current

* SUPPLIES
* Vmax ramps over 2 us with Va held at 0 V, then Va ramps over 1 us.
vvmax VMAX 0 pwl(0 0 2u {vmax})
vva VA 0 pwl(0 0 3u 0 4u {vdd})
vtb VA_TB 0 pwl(0 0 3u 0 4u {vdd})

* DETECTOR
x1 VA_DET VMAX_DET VAOK 0 va_detect
vmeas_va VA VA_DET 0
vmeas_vmax VMAX VMAX_DET 0

* NEXT STAGE
* Both block selectors, their requests from dead Va logic until Va is up.
xbr RD 0 VA_TB 0 sg13g2_buf_2
xbw WR 0 VA_TB 0 sg13g2_buf_2
xs0 RD WR VAOK VA VMAX VMC0 VWL0 0 supply_selector
xs1 RD WR VAOK VA VMAX VMC1 VWL1 0 supply_selector
c_vmc0 VMC0 0 124f
c_vwl0 VWL0 0 40f
c_vmc1 VMC1 0 124f
c_vwl1 VWL1 0 40f

.control
option method=gear reltol=1e-4
tran 5n 5u

* power-up state with Va at 0 V
meas tran vaok_up_max max v(vaok) from=1u to=3u
meas tran vmc_up_max max v(vmc0) from=1u to=3u
meas tran i_vmax_up avg i(vvmax) from=2.5u to=3u
let powerup_vaok_mv = vaok_up_max * 1e3
let powerup_vmax_na = abs(i_vmax_up) * 1e9

* Va threshold
meas tran vmax_now find v(vmax) at=3u
let vaok_half = vmax_now / 2
meas tran t_ok when v(vaok)=$&vaok_half rise=1
meas tran va_at_ok find v(va) when v(vaok)=$&vaok_half rise=1

* settled current of the detector with Va up
meas tran i_det_vmax avg i(vmeas_vmax) from=4.5u to=5u
meas tran i_det_va avg i(vmeas_va) from=4.5u to=5u
let static_na = (abs(i_det_vmax) + abs(i_det_va)) * 1e9
meas tran vaok_final find v(vaok) at=5u
let vaok_low_mv = (vmax_now - vaok_final) * 1e3

echo "powerup_vaok_mv = $&powerup_vaok_mv"
echo "powerup_vmax_na = $&powerup_vmax_na"
echo "va_threshold_v = $&va_at_ok"
echo "static_na = $&static_na"
echo "vaok_low_mv = $&vaok_low_mv"
.endc
.end
