* Hold butterfly margin of one bitcell

.param cell_supply={vdd} precharge={vdd}

vmc VMC 0 {cell_supply}
vnw VNW 0 {vmax}
vwl WL 0 0
vbl BL 0 {precharge}
vblb BLB 0 {precharge}
x1 BL BLB WL VMC VNW 0 bitcell

* FORCING
* Each storage node has its own source behind a resistor. Alter swaps the
* resistors between the sweeps, so one node is forced and the other floats.
vforce_q force_q 0 0
rforce_q force_q x1.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1e12

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let top = v(vmc) + 0.3
set sweep_top = $&top

* Q forced
dc vforce_q -0.3 $sweep_top 0.005
wrdata hold_forced_q.txt v(x1.q) v(x1.qb)

* QB forced
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb -0.3 $sweep_top 0.005
wrdata hold_forced_qb.txt v(x1.q) v(x1.qb)
.endc

.end
