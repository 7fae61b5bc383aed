output latch and assist-off register function and hold leakage

* SUPPLIES
vva VA 0 {vdd}
vtb VA_TB 0 {vdd}
vtbmax VMAX_TB 0 {vmax}
* The mux drivers sit on a bench copy of VAP, which is off while the latch holds, so M floats as in standby.
vtbap VAP_TB 0 pwl(0 {vdd} 20n {vdd} 22n 0 128n 0 130n {vdd} 150n {vdd} 152n 0)

* LATCH INPUTS
* Even bits take A and odd bits its inverse. LAT loads A at 5 ns and its inverse at 135 ns, and M changes
* 2 ns after each LAT pulse so that the held value is seen against the other data.
vda DA_IN 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 145n 0 145.1n {vdd})
vdb DB_IN 0 pwl(0 0 12n 0 12.1n {vdd} 145n {vdd} 145.1n 0)
vlat LAT_IN 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 135n 0 135.1n {vdd} 140n {vdd} 140.1n 0)
xbda DA DA_IN VAP_TB 0 sg13g2_buf_2
xbdb DB DB_IN VAP_TB 0 sg13g2_buf_2
xblat LAT LAT_IN VA_TB 0 sg13g2_buf_2

* LATCH
xlat DA DB DA DB DA DB DA DB LAT Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VA_LAT 0 output_latch
vmeas_lat VA VA_LAT 0

* Q LOADS
xbz ZERO 0 VA_TB 0 sg13g2_buf_2
xff0 FQ0 ZERO Q0 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q0 Q0 0 10f
xff1 FQ1 ZERO Q1 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q1 Q1 0 10f
xff2 FQ2 ZERO Q2 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q2 Q2 0 10f
xff3 FQ3 ZERO Q3 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q3 Q3 0 10f
xff4 FQ4 ZERO Q4 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q4 Q4 0 10f
xff5 FQ5 ZERO Q5 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q5 Q5 0 10f
xff6 FQ6 ZERO Q6 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q6 Q6 0 10f
xff7 FQ7 ZERO Q7 VA_TB VA_TB 0 sg13g2_dfrbpq_1
c_q7 Q7 0 10f

* REGISTER INPUTS
* Edges at 5 and 125 ns capture CEN high and load ASSIST_OFF. Edges at 15 and 135 ns capture CEN low and
* must hold, with ASSIST_OFF at the other value.
vclk CLK_IN 0 pwl(0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0 125n 0 125.1n {vdd} 128n {vdd} 128.1n 0 135n 0 135.1n {vdd} 138n {vdd} 138.1n 0)
vcen CEN_IN 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 128n {vdd} 128.1n 0 140n 0 140.1n {vdd})
vao AO_IN 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 128n 0 128.1n {vdd})
xbclk CLK CLK_IN VA_TB 0 sg13g2_buf_2
xbcen CEN CEN_IN VA_TB 0 sg13g2_buf_2
xbao AO AO_IN VA_TB 0 sg13g2_buf_2

* REGISTER
xbok VAOK VMAX_TB VMAX_TB 0 sg13g2_buf_2
xaor CLK CEN AO VAOK AOR VA_AOR 0 assist_off_register
vmeas_aor VA VA_AOR 0
* The control's AOR input, one inverter on VAP.
xaorl AORB AOR VA_TB 0 sg13g2_inv_1

.control
option method=gear reltol=1e-4
save v(va) v(q0) v(q1) v(aor) i(vmeas_lat) i(vmeas_aor)
tran 0.1n 250n
let va_now = v(va)[0]
let va_half = va_now / 2

* latch, A loaded and held
meas tran q0_a find v(q0) at=18n
meas tran q1_a find v(q1) at=18n
meas tran q0_a_held find v(q0) at=118n
meas tran q1_a_held find v(q1) at=118n
meas tran q0_b find v(q0) at=148n
meas tran q1_b find v(q1) at=148n
meas tran q0_b_held find v(q0) at=248n
meas tran q1_b_held find v(q1) at=248n
let a_right = (q0_a gt va_half) & (q1_a lt va_half) & (q0_a_held gt va_half) & (q1_a_held lt va_half)
let b_right = (q0_b lt va_half) & (q1_b gt va_half) & (q0_b_held lt va_half) & (q1_b_held gt va_half)
let latch_right = a_right & b_right

* latch hold leakage from VA, per bit
meas tran i_lat_a avg i(vmeas_lat) from=100n to=120n
meas tran i_lat_b avg i(vmeas_lat) from=230n to=250n
let latch_a_na = abs(i_lat_a) * 1e9 / 8
let latch_b_na = abs(i_lat_b) * 1e9 / 8
let latch_leak_na = max(latch_a_na, latch_b_na)

* register, loaded with CEN high and held with CEN low
meas tran aor_load1 find v(aor) at=12n
meas tran aor_hold1 find v(aor) at=118n
meas tran aor_load0 find v(aor) at=132n
meas tran aor_hold0 find v(aor) at=248n
let aor_right = (aor_load1 gt va_half) & (aor_hold1 gt va_half) & (aor_load0 lt va_half) & (aor_hold0 lt va_half)

* register leakage from VA, both values
meas tran i_aor_1 avg i(vmeas_aor) from=100n to=120n
meas tran i_aor_0 avg i(vmeas_aor) from=230n to=250n
let aor_leak_na = max(abs(i_aor_1), abs(i_aor_0)) * 1e9

echo "latch_right = $&latch_right"
echo "latch_a_na = $&latch_a_na"
echo "latch_b_na = $&latch_b_na"
echo "latch_leak_na = $&latch_leak_na"
echo "aor_right = $&aor_right"
echo "aor_leak_na = $&aor_leak_na"
.endc
.end
