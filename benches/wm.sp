* Write margin of one bitcell, bitline swept down

.param cell_supply={vdd} wordline={vmax}

vmc VMC 0 {cell_supply}
vnw VNW 0 {vmax}
vwl WL 0 {wordline}
vblb BLB 0 {vdd}
* The sweep starts at the precharge level Va, the highest bitline that the macro ever applies under a raised wordline.
vdrive drive 0 {vdd}
rdrive drive BL 100
x1 BL BLB WL VMC VNW 0 bitcell

* Start from Q high, the opposite of the zero being written on BL.
.nodeset v(x1.q)={cell_supply} v(x1.qb)=0

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let top = v(blb)
set sweep_top = $&top
dc vdrive $sweep_top -0.3 -0.002
wrdata wm_sweep.txt v(bl) v(x1.q) v(x1.qb)
.endc

.end
