* FO4 delay of a minimum inverter at Va

.subckt fo4_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the nMOS width for balanced edges
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum device
.ends

vsupply VDD 0 {vdd}
vin in_drive 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
rin in_drive in 1k

* SHAPING STAGE
xshape in a VDD 0 fo4_inv
xshape_load1 in shape_load1 VDD 0 fo4_inv
xshape_load2 in shape_load2 VDD 0 fo4_inv
xshape_load3 in shape_load3 VDD 0 fo4_inv

* STAGE UNDER TEST
xdut a b VDD 0 fo4_inv
xdut_load1 a dut_load1 VDD 0 fo4_inv
xdut_load2 a dut_load2 VDD 0 fo4_inv
xdut_load3 a dut_load3 VDD 0 fo4_inv

* FANOUT OF FOUR
xload1 b c1 VDD 0 fo4_inv
xload2 b c2 VDD 0 fo4_inv
xload3 b c3 VDD 0 fo4_inv
xload4 b c4 VDD 0 fo4_inv
xnext1 c1 d1 VDD 0 fo4_inv
xnext2 c2 d2 VDD 0 fo4_inv
xnext3 c3 d3 VDD 0 fo4_inv
xnext4 c4 d4 VDD 0 fo4_inv

.control
option method=gear reltol=1e-4
tran 0.2n 20n
let half = 0.5 * v(vdd)[0]
meas tran fall_s trig v(a) val=$&half rise=2 targ v(b) val=$&half fall=2
meas tran rise_s trig v(a) val=$&half fall=2 targ v(b) val=$&half rise=2
let fo4 = 0.5 * (fall_s + rise_s) * 1e9
echo "fo4_ns = $&fo4"
.endc

.end
