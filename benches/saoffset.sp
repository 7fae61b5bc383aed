sense amplifier input-referred offset by bisection

* SUPPLIES
Vva va_in 0 {vdd}
Rva va_in va 1

* BITLINES
* Both bitlines sit 50 mV below Va, split by +-dv/2 through Vsplitp and Vsplitn.
Vcm cm 0 {vdd-0.05}
Vsplitp bl_in cm dc 0
Vsplitn blb_in cm dc 0
Rbl bl_in bl 20k
Rblb blb_in blb 20k
Cbl bl 0 25f
Cblb blb 0 25f

* SAE DRIVE
Vsae sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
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

* Bisect 10 times within +-60 mV, to 0.12 mV, about a hundredth of the 10 mV limit on sigma. SL below SR
* after SAE means the latch read BL above BLB.
* An offset outside the range leaves one end of the interval where it started, and gives no figure.
set low = -0.06
set high = 0.06
let low_moved = 0
let high_moved = 0
let count = 0
while count < 10
  let mid = ($low + $high)/2
  let half = mid/2
  let neg_half = -mid/2
  set mid = "$&mid"
  alter vsplitp dc = $&half
  alter vsplitn dc = $&neg_half
  tran 0.2n 5n
  meas tran left find v(xdut.sl) at=4.5n
  meas tran right find v(xdut.sr) at=4.5n
  if left lt right
    set high = "$mid"
    let high_moved = 1
  else
    set low = "$mid"
    let low_moved = 1
  end
  destroy all
  let count = count + 1
end

if low_moved and high_moved
  let sa_offset_mv = ($low + $high)/2*1000
  echo "sa_offset_mv = $&sa_offset_mv"
else
  echo "offset outside +-60 mV, no figure"
end
.endc
.end
