precharge equalisation after a full write swing

* SUPPLIES
Vva va_in 0 {vdd}
Rva va_in va 1

* PCHB DRIVE
* The buffer input rises at 2 ns, so PCHB falls and the precharge turns on.
Vpch pch_in 0 pwl(0 0 2n 0 2.1n {vdd})
Xdrv pchb pch_in va 0 sg13g2_inv_2
Cpchb pchb 0 15f $ seven other columns of the block and the wire

* COLUMN
Xdut bl blb pchb va 0 precharge
Cbl bl 0 25f
Cblb blb 0 25f

* Bitlines left by a write: BL at 0, BLB at Va.
.ic v(bl)=0 v(blb)={vdd}

.control
option method=gear reltol=1e-4
tran 0.2n 12n
let va_half = 0.5*v(va)[0]
meas tran t_pchb when v(pchb)=$&va_half fall=1
let split = v(blb) - v(bl)
meas tran t_equal when split=0.01 fall=1
let t_check = t_pchb + 5e-9
meas tran bl_at_check find v(bl) at=$&t_check
meas tran va_at_check find v(va) at=$&t_check
let pch_eq_ns = (t_equal - t_pchb)*1e9
let pch_drop_mv = (va_at_check - bl_at_check)*1000
echo "pch_eq_ns = $&pch_eq_ns"
echo "pch_drop_mv = $&pch_drop_mv"
.endc
.end
