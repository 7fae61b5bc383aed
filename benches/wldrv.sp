wordline driver rise, fall and unselected level

* SUPPLIES
vva VA 0 {vdd}
vvmax VMAX 0 {vmax}
vtb VA_TB 0 {vdd}

* WORDLINE SUPPLY
* The selector switches VWL from Va to Vmax between the read and the write pulse.
vvwl VWL_SRC 0 pwl(0 {vdd} 15n {vdd} 16n {vmax})
r_vwl VWL_SRC VWL 200
c_vwl VWL 0 40f

* INPUTS
vgwl GWL_IN 0 pwl(0 0 2n 0 2.1n {vdd})
vwlen WLEN_IN 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
xbg GWL GWL_IN VA_TB 0 sg13g2_buf_2
xbw WLEN WLEN_IN VA_TB 0 sg13g2_buf_2
xbo WLEN_OFF 0 VA_TB 0 sg13g2_buf_2

* DRIVERS
* x1 is selected. x2 shares WLEN on an idle row, x3 shares GWL in the other block.
x1 GWL WLEN LWL VA VWL VMAX 0 wl_driver
x2 0 WLEN LWL_ROW VA VWL VMAX 0 wl_driver
x3 GWL WLEN_OFF LWL_BLOCK VA VWL VMAX 0 wl_driver

* IDLE DRIVER
* x4 is held as in standby, VWL at Va and both inputs low, each supply pin through its own meter.
x4 WLEN_OFF WLEN_OFF LWL_IDLE VA_X4 VWL_X4 VMAX_X4 0 wl_driver
vmeas_va VA VA_X4 0
vmeas_vwl VA VWL_X4 0
vmeas_vmax VMAX VMAX_X4 0

* WORDLINE LOADS
* Eight access gates of 0.30/0.15 um at about 0.8 fF each and 10 fF of wire.
c_lwl LWL 0 16f
c_lwl_row LWL_ROW 0 16f
c_lwl_block LWL_BLOCK 0 16f
c_lwl_idle LWL_IDLE 0 16f

.control
option method=gear reltol=1e-4
tran 0.2n 35n
let va_half = v(va)[0] / 2

* read pulse, VWL at Va
meas tran vwl_read find v(vwl) at=9n
let read_90 = 0.9 * vwl_read
meas tran t_en_read when v(wlen)=$&va_half rise=1
meas tran t_lwl_read when v(lwl)=$&read_90 rise=1
let rise_read_ns = (t_lwl_read - t_en_read) * 1e9
meas tran lwl_read find v(lwl) at=9n

* write pulse, VWL at Vmax
meas tran vwl_write find v(vwl) at=24n
let write_90 = 0.9 * vwl_write
meas tran t_en_write when v(wlen)=$&va_half rise=1 td=18n
meas tran t_lwl_write when v(lwl)=$&write_90 rise=1 td=18n
let rise_write_ns = (t_lwl_write - t_en_write) * 1e9
meas tran lwl_write find v(lwl) at=24n
meas tran t_en_off when v(wlen)=$&va_half fall=1 td=18n
meas tran t_lwl_low when v(lwl)=0.1 fall=1 td=18n
let lwl_fall_ns = (t_lwl_low - t_en_off) * 1e9
let lwl_rise_ns = max(rise_read_ns, rise_write_ns)

* unselected rows over the whole run
meas tran row_max max v(lwl_row) from=1n to=35n
meas tran block_max max v(lwl_block) from=1n to=35n
let unselected_mv = max(row_max, block_max) * 1e3
let high_err_mv = max(abs(vwl_read - lwl_read), abs(vwl_write - lwl_write)) * 1e3

* idle current of x4
meas tran i_idle_va avg i(vmeas_va) from=30n to=35n
meas tran i_idle_vwl avg i(vmeas_vwl) from=30n to=35n
meas tran i_idle_vmax avg i(vmeas_vmax) from=30n to=35n
let idle_va_na = abs(i_idle_va) * 1e9
let idle_vwl_na = abs(i_idle_vwl) * 1e9
let idle_vmax_na = abs(i_idle_vmax) * 1e9
let idle_na = idle_va_na + idle_vwl_na + idle_vmax_na

echo "rise_read_ns = $&rise_read_ns"
echo "rise_write_ns = $&rise_write_ns"
echo "lwl_rise_ns = $&lwl_rise_ns"
echo "lwl_fall_ns = $&lwl_fall_ns"
echo "unselected_mv = $&unselected_mv"
echo "high_err_mv = $&high_err_mv"
echo "idle_va_na = $&idle_va_na"
echo "idle_vwl_na = $&idle_vwl_na"
echo "idle_vmax_na = $&idle_vmax_na"
echo "idle_na = $&idle_na"
.endc
.end
