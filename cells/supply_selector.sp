.subckt supply_selector RD WR VAOK VA VMAX VMC VWL RDYB VSS
* CELL SUPPLY
* Every pMOS that is off while idle is drawn long, because a pMOS at 0.50 um leaks a ninth of 0.13 um at ff 70 C.
* The read request's path to the Vmax header is the exception: its pMOS are short, because the read wordline
* waits for that header, and they add about 1.9 nA a selector at ff, 70 C.
* The nMOS stay at 0.13 um, where the halo leaves them the lowest off current.
* The shifter's input is undriven while VAOK is low, so RHB is held at Vmax and RH stays low. When VAOK rises,
* the pull-down of RH meets no fight at the low Va of that moment.
XRLS RD VA VMAX RH RHB VSS level_shifter
XPRH RHB VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds RH low while VAOK is low, about four times the shifter's XP2 so the Vmax ramp sets it

* hold request
XPR1 RSTOP RH VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum-class gate
XPR2 RSTOP VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNR1 RSTOP RH RM1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while idle
XNR2 RM1 VAOK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* vmax header enable
XPR3 RN3 RH VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPR4 RN3 VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPR5 RN3 RGVA VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNR3 RN3 RGVA RM2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series, GVA last to arrive
XNR4 RM2 RH RM3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNR5 RM3 VAOK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPR6 RN3B RN3 VMAX VMAX sg13_lv_pmos w=0.80u l=0.20u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ off while idle, on the read path
XNR6 RN3B RN3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPR7 RGMX RN3B VMAX VMAX sg13_lv_pmos w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u $ drives the 4 um header gate
XNR7 RGMX RN3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ off while idle, 0.60 um keeps the drawn block's VMC settling under 5 ns at ss

* va header enable
XPR8 RNV RSTOP VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while idle, on the read path
XPR9 RNV RGMX VMAX VMAX sg13_lv_pmos w=0.30u l=0.50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNR8 RNV RGMX RM4 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ GMX last to arrive
XNR9 RM4 RSTOP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPR10 RNVB RNV VMAX VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ buffer, taper of 3
XNR10 RNVB RNV VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while idle, twice the write side's for the read path
XPR11 RGVA RNVB VMAX VMAX sg13_lv_pmos w=2.00u l=0.20u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ drives the 6 um header gate, on the read path
XNR11 RGVA RNVB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* headers
XHRMX VMC RGMX VMAX VMAX sg13_lv_pmos w=5.00u l=0.40u ng=1 as=1.700p ad=1.700p ps=10.68u pd=10.68u $ VMC within 30 mV of Vmax 2.0 ns after RD at ss, 0.40 um for leakage
XHRVA VMC RGVA VA VMAX sg13_lv_pmos w=6.00u l=0.13u ng=1 as=2.040p ad=2.040p ps=12.68u pd=12.68u $ 0.7 V gate drive only, 5 ns return

* read ready
* A header replica at the header's length charges a small load from ground once RGMX has fallen, and RDYB falls
* when it passes the detector's threshold. The control holds a read's wordline until then, because a gate delay
* in the control does not track this pMOS header. On the drawn block RDYB falls 0.64 to 0.87 ns before VMC is
* within 30 mV of Vmax at every corner, less than the control's own path from RDYB to the wordline.
XPR12 RREP RGMX VMAX VMAX sg13_lv_pmos w=0.30u l=0.40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ header's length, so it tracks the header
XNR12 RREP RGMX VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the replica between reads
XNR13 VSS RREP VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ load that puts RDYB inside the control's lead on VMC
XPR14 RDYB RREP VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNR14 RDYB RREP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WORDLINE SUPPLY
XWLS WR VA VMAX WH WHB VSS level_shifter
XPWH WHB VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XPRH

* hold request
XPW1 WSTOP WH VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum-class gate
XPW2 WSTOP VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNW1 WSTOP WH WM1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while idle
XNW2 WM1 VAOK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* vmax header enable
XPW3 WN3 WH VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPW4 WN3 VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPW5 WN3 WGVA VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNW3 WN3 WGVA WM2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series, GVA last to arrive
XNW4 WM2 WH WM3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNW5 WM3 VAOK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPW6 WN3B WN3 VMAX VMAX sg13_lv_pmos w=0.80u l=0.50u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ off while idle
XNW6 WN3B WN3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPW7 WGMX WN3B VMAX VMAX sg13_lv_pmos w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u $ drives the 2 um header gate
XNW7 WGMX WN3B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ off while idle, 0.40 um still meets the 3 ns rise at ss

* va header enable
XPW8 WNV WSTOP VMAX VMAX sg13_lv_pmos w=0.30u l=0.50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while idle
XPW9 WNV WGMX VMAX VMAX sg13_lv_pmos w=0.30u l=0.50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNW8 WNV WGMX WM4 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ GMX last to arrive
XNW9 WM4 WSTOP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPW10 WNVB WNV VMAX VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ buffer, taper of 3
XNW10 WNVB WNV VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off while idle
XPW11 WGVA WNVB VMAX VMAX sg13_lv_pmos w=2.00u l=0.50u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ drives the 3 um header gate
XNW11 WGVA WNVB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* headers
XHWMX VWL WGMX VMAX VMAX sg13_lv_pmos w=2.50u l=0.40u ng=1 as=0.850p ad=0.850p ps=5.68u pd=5.68u $ 40 fF of driver supply, 0.40 um for leakage
XHWVA VWL WGVA VA VMAX sg13_lv_pmos w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u $ 0.7 V gate drive only
.ends
