.subckt va_detect VA VMAX VAOK VSS
* SKEWED LATCH
* Both inverters are skewed so that the latch wakes with LOW at 0 V and VAOK low while the shifters are undriven. Long
* channels are kept short in area because gate leakage, near 4 nA/um2 at ff 70 C, dominates the settled current.
XPL KEEP HIGH VMAX VMAX sg13_lv_pmos w=0.15u l=2.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of XPH, so LOW rises last at power-up
XPK LOW SENSE KEEP VMAX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starves XPL once SENSE rises
XNL LOW HIGH VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ short channel for low leakage
XPH HIGH LOW VMAX VMAX sg13_lv_pmos w=0.15u l=1.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the Va threshold against XNSET
XNH1 HIGH LOW STACK VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked, weaker than XPH
XNH2 STACK LOW VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XNH1

* POWER-UP LOADS
* MIM plates, because MOS capacitors of this size would add several nA of gate leakage. XCL is turned so that the
* model's 55 mOhm plate resistor, on its first terminal, sits on VSS. On LOW it stopped some latch flips with
* "time step too small".
XCL VSS LOW cap_cmim w=4u l=4u $ about 24 fF, holds LOW down during the ramp
XCH VMAX HIGH cap_cmim w=4u l=4u $ about 24 fF, pulls HIGH up with Vmax

* VA SET
XNSET HIGH VA VSS VSS sg13_lv_nmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.30 um for a low threshold, matches XPH near Va 0.5 V

* VA-LOW SENSE
* A pMOS from Vmax gated by Va cannot be turned off while Vmax - Va exceeds its threshold, so the sense pMOS
* hangs from a diode, and both are drawn long. With Va up they leak a few nA from VMAX at ff.
XPD1 DTOP DROP VMAX VMAX sg13_lv_pmos w=0.15u l=10.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one diode of 20 um in two parts; a second diode drop leaves the sense too weak at ss 0 C, Vmax 1.08 V
XPD2 DROP DROP DTOP VMAX sg13_lv_pmos w=0.15u l=10.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XPD1
XPS1 SPLIT VA DROP VMAX sg13_lv_pmos w=0.15u l=10.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, 20 um in all
XPS2 SENSE VA SPLIT VMAX sg13_lv_pmos w=0.15u l=10.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNS SENSE VA VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the release point against XPS1 and XPS2

* RESET
* LOW is held down while Va is absent, so every Va ramp starts from the power-up state.
XNRST LOW SENSE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ overcomes XPL, short channel for leakage

* OUTPUT
XPO VAOK HIGH VMAX VMAX sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ drives eight gate inputs in two selectors
XNO VAOK HIGH VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ off once Va is up, kept narrow for leakage
.ends
