wordline driver rise, fall and unselected level

* SUPPLIES
vva VA 0 {vdd}
vvmax VMAX 0 {vmax}
vtb VA_TB 0 {vdd}
vok VAOK 0 {vmax}

* WORDLINE SUPPLY
* RD and WR rise 4 ns ahead of WLEN, as in the control, and fall 4 ns after it, once the wordline is low.
vrd RD_IN 0 pwl(0 0 1n 0 1.1n {vdd} 14n {vdd} 14.1n 0)
vwr WR_IN 0 pwl(0 0 16n 0 16.1n {vdd} 29n {vdd} 29.1n 0)
xbr RD RD_IN VA_TB 0 sg13g2_buf_2
xbwr WR WR_IN VA_TB 0 sg13g2_buf_2
xsel RD WR VAOK VA VMAX VMC VWL RDYB 0 supply_selector
c_vmc VMC 0 109.1f
c_vwl VWL 0 7.12f

* INPUTS
* WLEN comes from a buf_4, as in the control, because it drives all 16 drivers of the block.
vgwl GWL_IN 0 pwl(0 0 2n 0 2.1n {vdd})
vwlen WLEN_IN 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
xbg GWL GWL_IN VA_TB 0 sg13g2_buf_2
xbw WLEN WLEN_IN VA_TB 0 sg13g2_buf_4
xbo WLEN_OFF 0 VA_TB 0 sg13g2_buf_2

* DRIVERS
* x1 is selected and x2 is an idle row of its block. x3 shares GWL in the other block, and is hung on this VWL
* rather than on a second selector, so that it sees Vmax during the write and VWL carries one driver extra.
x1 GWL WLEN LWL VA VWL VMAX 0 wl_driver
x2 0 WLEN LWL_ROW VA VWL VMAX 0 wl_driver
x3 GWL WLEN_OFF LWL_BLOCK VA VWL VMAX 0 wl_driver

* rest of the block
x5 0 WLEN LWL5 VA VWL VMAX 0 wl_driver
x6 0 WLEN LWL6 VA VWL VMAX 0 wl_driver
x7 0 WLEN LWL7 VA VWL VMAX 0 wl_driver
x8 0 WLEN LWL8 VA VWL VMAX 0 wl_driver
x9 0 WLEN LWL9 VA VWL VMAX 0 wl_driver
x10 0 WLEN LWL10 VA VWL VMAX 0 wl_driver
x11 0 WLEN LWL11 VA VWL VMAX 0 wl_driver
x12 0 WLEN LWL12 VA VWL VMAX 0 wl_driver
x13 0 WLEN LWL13 VA VWL VMAX 0 wl_driver
x14 0 WLEN LWL14 VA VWL VMAX 0 wl_driver
x15 0 WLEN LWL15 VA VWL VMAX 0 wl_driver
x16 0 WLEN LWL16 VA VWL VMAX 0 wl_driver
x17 0 WLEN LWL17 VA VWL VMAX 0 wl_driver
x18 0 WLEN LWL18 VA VWL VMAX 0 wl_driver

* IDLE DRIVER
* x4 is held as in standby, VWL at Va and both inputs low, each supply pin through its own meter.
x4 WLEN_OFF WLEN_OFF LWL_IDLE VA_X4 VWL_X4 VMAX_X4 0 wl_driver
vmeas_va VA VA_X4 0
vmeas_vwl VA VWL_X4 0
vmeas_vmax VMAX VMAX_X4 0

* WORDLINE LOADS
* Eight access gates at about 0.5 fF each and the wordline's wire, as in cells/tile.py.
c_lwl LWL 0 9.16f
c_lwl_row LWL_ROW 0 9.16f
c_lwl_block LWL_BLOCK 0 9.16f
c_lwl_idle LWL_IDLE 0 9.16f
c_lwl5 LWL5 0 9.16f
c_lwl6 LWL6 0 9.16f
c_lwl7 LWL7 0 9.16f
c_lwl8 LWL8 0 9.16f
c_lwl9 LWL9 0 9.16f
c_lwl10 LWL10 0 9.16f
c_lwl11 LWL11 0 9.16f
c_lwl12 LWL12 0 9.16f
c_lwl13 LWL13 0 9.16f
c_lwl14 LWL14 0 9.16f
c_lwl15 LWL15 0 9.16f
c_lwl16 LWL16 0 9.16f
c_lwl17 LWL17 0 9.16f
c_lwl18 LWL18 0 9.16f

.control
option method=gear reltol=1e-4
save v(va) v(vwl) v(wlen) v(lwl) v(lwl_row) v(lwl_block) vmeas_va#branch vmeas_vwl#branch vmeas_vmax#branch
tran 0.2n 40n
let va_half = v(va)[0] / 2

* read pulse, VWL at Va
meas tran vwl_read find v(vwl) at=9n
let read_90 = 0.9 * vwl_read
meas tran t_en_read when v(wlen)=$&va_half rise=1
meas tran t_lwl_read when v(lwl)=$&read_90 rise=1
let rise_read_ns = (t_lwl_read - t_en_read) * 1e9
meas tran lwl_read find v(lwl) at=9n
meas tran t_off_read when v(wlen)=$&va_half fall=1
meas tran t_low_read when v(lwl)=0.1 fall=1 td=$&t_off_read
let lwl_fall_read_ns = (t_low_read - t_off_read) * 1e9

* write pulse, VWL at Vmax
meas tran vwl_write find v(vwl) at=24n
let write_90 = 0.9 * vwl_write
meas tran t_en_write when v(wlen)=$&va_half rise=1 td=18n
meas tran t_lwl_write when v(lwl)=$&write_90 rise=1 td=18n
let rise_write_ns = (t_lwl_write - t_en_write) * 1e9
meas tran lwl_write find v(lwl) at=24n
meas tran t_off_write when v(wlen)=$&va_half fall=1 td=18n
meas tran t_low_write when v(lwl)=0.1 fall=1 td=$&t_off_write
let lwl_fall_write_ns = (t_low_write - t_off_write) * 1e9
let lwl_rise_ns = max(rise_read_ns, rise_write_ns)

* unselected rows over the whole run
meas tran row_max max v(lwl_row) from=1n to=40n
meas tran block_max max v(lwl_block) from=1n to=40n
let unselected_mv = max(row_max, block_max) * 1e3
let high_err_mv = max(abs(vwl_read - lwl_read), abs(vwl_write - lwl_write)) * 1e3

* idle current of x4
meas tran i_idle_va avg i(vmeas_va) from=35n to=40n
meas tran i_idle_vwl avg i(vmeas_vwl) from=35n to=40n
meas tran i_idle_vmax avg i(vmeas_vmax) from=35n to=40n
let idle_va_na = abs(i_idle_va) * 1e9
let idle_vwl_na = abs(i_idle_vwl) * 1e9
let idle_vmax_na = abs(i_idle_vmax) * 1e9
let idle_na = idle_va_na + idle_vwl_na + idle_vmax_na

echo "rise_read_ns = $&rise_read_ns"
echo "rise_write_ns = $&rise_write_ns"
echo "lwl_rise_ns = $&lwl_rise_ns"
echo "lwl_fall_read_ns = $&lwl_fall_read_ns"
echo "lwl_fall_write_ns = $&lwl_fall_write_ns"
echo "unselected_mv = $&unselected_mv"
echo "high_err_mv = $&high_err_mv"
echo "idle_va_na = $&idle_va_na"
echo "idle_vwl_na = $&idle_vwl_na"
echo "idle_vmax_na = $&idle_vmax_na"
echo "idle_na = $&idle_na"
.endc
.end
