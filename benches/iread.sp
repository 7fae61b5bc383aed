* Read current of one bitcell, assisted read

vmc VMC 0 {vmax}
vnw VNW 0 {vmax}
vwl wl_drive 0 {vdd}
rwl wl_drive WL 100
vbl bl_drive 0 {vdd}
rbl bl_drive BL 100
vblb blb_drive 0 {vdd}
rblb blb_drive BLB 100
x1 BL BLB WL VMC VNW 0 bitcell
.nodeset v(x1.q)=0 v(x1.qb)={vmax}

.control
option method=gear reltol=1e-4
op

* A cell that lost its zero would sink no current, so it prints nothing.
if v(x1.q) < 0.35
  let iread = -i(vbl) * 1e6
  echo "iread_ua = $&iread"
end
.endc

.end
