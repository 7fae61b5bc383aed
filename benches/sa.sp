sense amplifier resolve time for a 100 mV split both ways

* SUPPLIES
Vva va_in 0 {vdd}
Rva va_in va 1

* BITLINES
* Three decisions: BLB above BL, then BL above BLB, then BLB above BL again. Each
* bitline settles through 20 kohm on its 25 fF before SAE rises.
Vbl bl_in 0 pwl(0 {vdd-0.1} 6.5n {vdd-0.1} 6.6n {vdd} 14.5n {vdd} 14.6n {vdd-0.1})
Vblb blb_in 0 pwl(0 {vdd} 6.5n {vdd} 6.6n {vdd-0.1} 14.5n {vdd-0.1} 14.6n {vdd})
Rbl bl_in bl 20k
Rblb blb_in blb 20k
Cbl bl 0 25f
Cblb blb 0 25f

* SAE DRIVE
Vsae sae_in 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0)
Xbsae sae sae_in va 0 sg13g2_buf_8
Csae sae 0 10f $ SAE wire across the block

* OTHER SENSE AMPLIFIERS OF THE BLOCK
* The seven neighbours load SAE with their own gates. Their bitlines sit at the common level.
Vblc blc 0 {vdd-0.05}
Xload1 blc blc sae out1 va 0 sense_amp
Xload2 blc blc sae out2 va 0 sense_amp
Xload3 blc blc sae out3 va 0 sense_amp
Xload4 blc blc sae out4 va 0 sense_amp
Xload5 blc blc sae out5 va 0 sense_amp
Xload6 blc blc sae out6 va 0 sense_amp
Xload7 blc blc sae out7 va 0 sense_amp

* SENSE AMPLIFIER AND OUTPUT MUX LOAD
Xdut bl blb sae out va 0 sense_amp
Xmux q out 0 0 va 0 sg13g2_mux2_1

.control
option method=gear reltol=1e-4
tran 0.2n 24n
let va_half = 0.5*v(va)[0]
meas tran t_sae_pos when v(sae)=$&va_half rise=2
meas tran t_out_pos when v(out)=$&va_half rise=1 td=10n
meas tran t_sae_neg when v(sae)=$&va_half rise=3
meas tran t_out_neg when v(out)=$&va_half fall=1 td=18n
meas tran out_pos find v(out) at=13.9n
meas tran out_neg find v(out) at=21.9n
let sa_ns_pos = (t_out_pos - t_sae_pos)*1e9
let sa_ns_neg = (t_out_neg - t_sae_neg)*1e9
let sa_right = (out_pos gt 0.9*v(va)[0]) and (out_neg lt 0.1*v(va)[0])
echo "sa_ns_pos = $&sa_ns_pos"
echo "sa_ns_neg = $&sa_ns_neg"
echo "sa_right = $&sa_right"
.endc
.end
