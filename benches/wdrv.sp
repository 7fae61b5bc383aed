write driver pull-down time on both bitlines

* SUPPLIES
Vva va_in 0 {vdd}
Rva va_in va 1

* CONTROL DRIVE
* PCHB releases at 2 ns and 14 ns. D pulses high with WE low from 3 to 5 ns, then
* WE writes D = 0 at 7 ns and D = 1 at 17 ns.
Vpch pch_in 0 pwl(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0 14n 0 14.1n {vdd})
Vd d_in 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 13n 0 13.1n {vdd})
Vwe we_in 0 pwl(0 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0 17n 0 17.1n {vdd} 20n {vdd} 20.1n 0)
Xbpch pchb pch_in va 0 sg13g2_buf_2
Xbd d d_in va 0 sg13g2_buf_2
Xbwe we we_in va 0 sg13g2_buf_4
Cpchb pchb 0 15f $ seven other columns of the block and the wire
Cwe we 0 80f $ seven other write drivers of the block and the wire

* COLUMN
Xpch bl blb pchb va 0 precharge
Xdut d we bl blb va va 0 write_driver
Cbl bl 0 25f
Cblb blb 0 25f

.control
option method=gear reltol=1e-4
tran 0.2n 22n
let va_half = 0.5*v(va)[0]

* WE low, D toggling
meas tran idle_bl min v(bl) from=2.5n to=6.9n
meas tran idle_blb min v(blb) from=2.5n to=6.9n

* WE high, D = 0
meas tran t_we0 when v(we)=$&va_half rise=1
meas tran t_bl when v(bl)=0.1 fall=1
let va_low = 0.1*v(va)[0]
let va_high = 0.9*v(va)[0]
meas tran t_we_low when v(we)=$&va_low rise=1
meas tran t_we_high when v(we)=$&va_high rise=1
meas tran hold_blb min v(blb) from=7n to=10n

* WE high, D = 1
meas tran t_we1 when v(we)=$&va_half rise=2
meas tran t_blb when v(blb)=0.1 fall=1
meas tran hold_bl min v(bl) from=17n to=20n

let wd_bl_ns = (t_bl - t_we0)*1e9
let wd_blb_ns = (t_blb - t_we1)*1e9
let wd_we_rise_ns = (t_we_high - t_we_low)*1e9
let wd_ns = max(wd_bl_ns, wd_blb_ns)
let wd_idle_mv = (v(va)[0] - min(idle_bl, idle_blb))*1000
let wd_hold_mv = (v(va)[0] - min(hold_bl, hold_blb))*1000
echo "wd_bl_ns = $&wd_bl_ns"
echo "wd_blb_ns = $&wd_blb_ns"
echo "wd_ns = $&wd_ns"
echo "wd_we_rise_ns = $&wd_we_rise_ns"
echo "wd_idle_mv = $&wd_idle_mv"
echo "wd_hold_mv = $&wd_hold_mv"
.endc
.end
