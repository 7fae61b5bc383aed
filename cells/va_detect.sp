.subckt va_detect VA VMAX VAOK VSS
* SKEWED LATCH
* Both inverters are skewed so that the latch wakes with LOW at 0 V and VAOK low while the shifters are undriven. Long
* channels are kept short in area because gate leakage, near 4 nA/um2 at ff 70 C, dominates the settled current.
XPL LOW HIGH VMAX VMAX sg13_lv_pmos w=0.15u l=2.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of XPH, so LOW rises last at power-up
XNL LOW HIGH VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ short channel for low leakage
XPH HIGH LOW VMAX VMAX sg13_lv_pmos w=0.15u l=1.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the Va threshold against XNSET
XNH1 HIGH LOW STACK VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked, weaker than XPH
XNH2 STACK LOW VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XNH1

* POWER-UP LOADS
* MIM plates, because MOS capacitors of this size would add several nA of gate leakage.
XCL LOW VSS cap_cmim w=4u l=4u $ about 24 fF, holds LOW down during the ramp
XCH VMAX HIGH cap_cmim w=4u l=4u $ about 24 fF, pulls HIGH up with Vmax

* VA SET
XNSET HIGH VA VSS VSS sg13_lv_nmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.30 um for a low threshold, matches XPH near Va 0.5 V

* OUTPUT
XPO VAOK HIGH VMAX VMAX sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ drives eight gate inputs in two selectors
XNO VAOK HIGH VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ off once Va is up, kept narrow for leakage
.ends
