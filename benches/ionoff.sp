* Ion and Ioff of sg13_lv_nmos against channel length

.param vds=0.7

vgate VG 0 {vds}

* W 0.15 UM
vdon_w15_l13 don_w15_l13 0 {vds}
xon_w15_l13 don_w15_l13 VG 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdon_w15_l14 don_w15_l14 0 {vds}
xon_w15_l14 don_w15_l14 VG 0 0 sg13_lv_nmos w=0.15u l=0.14u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdon_w15_l15 don_w15_l15 0 {vds}
xon_w15_l15 don_w15_l15 VG 0 0 sg13_lv_nmos w=0.15u l=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdon_w15_l18 don_w15_l18 0 {vds}
xon_w15_l18 don_w15_l18 VG 0 0 sg13_lv_nmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdon_w15_l26 don_w15_l26 0 {vds}
xon_w15_l26 don_w15_l26 VG 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

vdoff_w15_l13 doff_w15_l13 0 {vds}
xoff_w15_l13 doff_w15_l13 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdoff_w15_l14 doff_w15_l14 0 {vds}
xoff_w15_l14 doff_w15_l14 0 0 0 sg13_lv_nmos w=0.15u l=0.14u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdoff_w15_l15 doff_w15_l15 0 {vds}
xoff_w15_l15 doff_w15_l15 0 0 0 sg13_lv_nmos w=0.15u l=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdoff_w15_l18 doff_w15_l18 0 {vds}
xoff_w15_l18 doff_w15_l18 0 0 0 sg13_lv_nmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vdoff_w15_l26 doff_w15_l26 0 {vds}
xoff_w15_l26 doff_w15_l26 0 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* W 0.30 UM
vdon_w30_l13 don_w30_l13 0 {vds}
xon_w30_l13 don_w30_l13 VG 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdon_w30_l14 don_w30_l14 0 {vds}
xon_w30_l14 don_w30_l14 VG 0 0 sg13_lv_nmos w=0.30u l=0.14u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdon_w30_l15 don_w30_l15 0 {vds}
xon_w30_l15 don_w30_l15 VG 0 0 sg13_lv_nmos w=0.30u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdon_w30_l18 don_w30_l18 0 {vds}
xon_w30_l18 don_w30_l18 VG 0 0 sg13_lv_nmos w=0.30u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdon_w30_l26 don_w30_l26 0 {vds}
xon_w30_l26 don_w30_l26 VG 0 0 sg13_lv_nmos w=0.30u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

vdoff_w30_l13 doff_w30_l13 0 {vds}
xoff_w30_l13 doff_w30_l13 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdoff_w30_l14 doff_w30_l14 0 {vds}
xoff_w30_l14 doff_w30_l14 0 0 0 sg13_lv_nmos w=0.30u l=0.14u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdoff_w30_l15 doff_w30_l15 0 {vds}
xoff_w30_l15 doff_w30_l15 0 0 0 sg13_lv_nmos w=0.30u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdoff_w30_l18 doff_w30_l18 0 {vds}
xoff_w30_l18 doff_w30_l18 0 0 0 sg13_lv_nmos w=0.30u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vdoff_w30_l26 doff_w30_l26 0 {vds}
xoff_w30_l26 doff_w30_l26 0 0 0 sg13_lv_nmos w=0.30u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RETENTION
* One bitcell holding a zero on BL, wordline low, bitlines at Va.
vret_mc ret_mc 0 {vdd}
vret_nw ret_nw 0 {vmax}
vret_bl ret_bl 0 {vdd}
vret_blb ret_blb 0 {vdd}
xret ret_bl ret_blb 0 ret_mc ret_nw 0 bitcell
.nodeset v(xret.q)=0 v(xret.qb)={vdd}

.control
op
foreach w 15 30
  foreach l 13 14 15 18 26
    let ion = -i(vdon_w{$w}_l{$l}) * 1e6
    let ioff = -i(vdoff_w{$w}_l{$l}) * 1e12
    echo "ion_w{$w}_l{$l}_ua = $&ion"
    echo "ioff_w{$w}_l{$l}_pa = $&ioff"
  end
end

if v(xret.q) < 0.1
  let leak_mc = abs(i(vret_mc)) * 1e9
  let leak_nw = abs(i(vret_nw)) * 1e9
  let leak_bl = (abs(i(vret_bl)) + abs(i(vret_blb))) * 1e9
  let leak = leak_mc + leak_nw + leak_bl
  echo "cell_leak_na = $&leak"
  echo "cell_leak_vmc_na = $&leak_mc"
  echo "cell_leak_vnw_na = $&leak_nw"
  echo "cell_leak_bitline_na = $&leak_bl"
end
.endc

.end
