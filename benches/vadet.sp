va detector power-up state, threshold, settled current and re-arm

* SUPPLIES
* Vmax ramps over 2 us with Va held at 0 V, then Va ramps over 1 us. Once the settled current is taken, Va falls
* over 1 us, stays at 0 V for 1 us and ramps up again over 1 us, with Vmax held up throughout.
vvmax VMAX 0 pwl(0 0 2u {vmax})
vva VA 0 pwl(0 0 3u 0 4u {vdd} 5u {vdd} 6u 0 7u 0 8u {vdd})
vtb VA_TB 0 pwl(0 0 3u 0 4u {vdd} 5u {vdd} 6u 0 7u 0 8u {vdd})

* DETECTOR
x1 VA_DET VMAX_DET VAOK 0 va_detect
vmeas_va VA VA_DET 0
vmeas_vmax VMAX VMAX_DET 0

* NEXT STAGE
* Both block selectors, their requests from dead Va logic until Va is up.
xbr RD 0 VA_TB 0 sg13g2_buf_2
xbw WR 0 VA_TB 0 sg13g2_buf_2
xs0 RD WR VAOK VA VMAX VMC0 VWL0 RDYB0 0 supply_selector
xs1 RD WR VAOK VA VMAX VMC1 VWL1 RDYB1 0 supply_selector
c_vmc0 VMC0 0 124f
c_vwl0 VWL0 0 40f
c_vmc1 VMC1 0 124f
c_vwl1 VWL1 0 40f

.control
* trtol=1 keeps the step short through the latch flips, where the MIM plate resistors otherwise stop some samples
* with "time step too small".
option method=gear reltol=1e-4 trtol=1
save v(va) v(vmax) v(vaok) v(vmc0) v(vwl0) v(vmc1) v(vwl1) i(vvmax) i(vmeas_va) i(vmeas_vmax)
tran 5n 8.5u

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

* release as Va falls
meas tran t_va_low when v(va)=0.3 fall=1
meas tran va_at_off find v(va) when v(vaok)=$&vaok_half fall=1 td=5u
meas tran t_vaok_off when v(vaok)=0.1 fall=1 td=5u
let release_delay_ns = (t_vaok_off - t_va_low) * 1e9
let t_off_start = t_va_low + 1u
meas tran vaok_off_max max v(vaok) from=$&t_off_start to=7u
let rearm_vaok_mv = vaok_off_max * 1e3

* second ramp
* With Va at 0 V the Va headers leave VMC and VWL near a pMOS threshold, so each rise is taken above the higher of Va
* and the node's own level when the ramp starts.
meas tran vmc0_start find v(vmc0) at=7u
meas tran vwl0_start find v(vwl0) at=7u
meas tran vmc1_start find v(vmc1) at=7u
meas tran vwl1_start find v(vwl1) at=7u
let rise_vmc0 = v(vmc0) - max(v(va), vmc0_start)
let rise_vwl0 = v(vwl0) - max(v(va), vwl0_start)
let rise_vmc1 = v(vmc1) - max(v(va), vmc1_start)
let rise_vwl1 = v(vwl1) - max(v(va), vwl1_start)
let above_va = max(max(rise_vmc0, rise_vwl0), max(rise_vmc1, rise_vwl1))
meas tran rearm_rise max above_va from=7u to=8.5u
let rearm_rise_mv = rearm_rise * 1e3
meas tran va_at_ok2 find v(va) when v(vaok)=$&vaok_half rise=1 td=7u

echo "powerup_vaok_mv = $&powerup_vaok_mv"
echo "powerup_vmax_na = $&powerup_vmax_na"
echo "va_threshold_v = $&va_at_ok"
echo "static_na = $&static_na"
echo "vaok_low_mv = $&vaok_low_mv"
echo "va_release_v = $&va_at_off"
echo "release_delay_ns = $&release_delay_ns"
echo "rearm_vaok_mv = $&rearm_vaok_mv"
echo "rearm_rise_mv = $&rearm_rise_mv"
echo "va_rearm_threshold_v = $&va_at_ok2"
.endc
.end
