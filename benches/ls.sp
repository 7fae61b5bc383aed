level shifter flip delay and settled current

* SUPPLIES
vva VA 0 {vdd}
vvhi VHI 0 {vmax}
vtb VA_TB 0 {vdd}

* INPUT
vstim STIM 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
xdrv IN STIM VA_TB 0 sg13g2_buf_2

* DEVICE UNDER TEST
x1 IN VA VHI OUT OUTB 0 level_shifter

* NEXT STAGE
* One wordline driver inverter input or one header NAND input on each side.
c_out OUT 0 4f
c_outb OUTB 0 4f

.control
option method=gear reltol=1e-4
tran 0.2n 30n
let va = v(va)[0]
let vh = v(vhi)[0]
let va_half = va / 2
let vh_half = vh / 2

meas tran t_in_rise when v(in)=$&va_half rise=1
meas tran t_in_fall when v(in)=$&va_half fall=1
meas tran t_out_rise when v(out)=$&vh_half rise=1
meas tran t_out_fall when v(out)=$&vh_half fall=1
meas tran t_outb_fall when v(outb)=$&vh_half fall=1
meas tran t_outb_rise when v(outb)=$&vh_half rise=1
let rise_ns = (t_out_rise - t_in_rise) * 1e9
let fall_ns = (t_out_fall - t_in_fall) * 1e9
let outb_fall_ns = (t_outb_fall - t_in_rise) * 1e9
let outb_rise_ns = (t_outb_rise - t_in_fall) * 1e9
let flip_ns = max(vecmax(rise_ns), vecmax(fall_ns))
let flip_ns = max(flip_ns, vecmax(outb_fall_ns))
let flip_ns = max(flip_ns, vecmax(outb_rise_ns))

* settled current, both states, both pins
meas tran ihi_high avg i(vvhi) from=12n to=15n
meas tran iva_high avg i(vva) from=12n to=15n
meas tran ihi_low avg i(vvhi) from=27n to=30n
meas tran iva_low avg i(vva) from=27n to=30n
let high_na = (abs(ihi_high) + abs(iva_high)) * 1e9
let low_na = (abs(ihi_low) + abs(iva_low)) * 1e9
let static_na = max(high_na, low_na)

meas tran out_high find v(out) at=14n
meas tran out_low find v(out) at=29n
let swing_err_mv = max(abs(vh - out_high), abs(out_low)) * 1e3

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "flip_ns = $&flip_ns"
echo "static_na = $&static_na"
echo "swing_err_mv = $&swing_err_mv"
.endc
.end
