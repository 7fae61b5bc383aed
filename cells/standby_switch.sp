.subckt standby_switch CEN BUSY VAOK VA VMAX VAP SLEEP AWAKE VSS
* The pMOS that conduct in standby have their n-wells on Va. With the wells on Vmax, a Va ramp under a Vmax that
* was already up left them in deep reverse bias, and SLEEP reached only 0.19 V when VAOK rose at Va 0.48 V.
* The pMOS that are off in standby keep their wells on Vmax, which cuts their leakage.

* BUSY CLAMP
* BUSY floats with VAP off, so it is held low while SLEEP is high.
XNCB BUSY SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only sinks the leakage of the VAP driver

* SLEEP REQUEST
XPBI BUSYB BUSY VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ on in standby
XNBI BUSYB BUSY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off in standby, kept narrow
XPRC REQB CEN VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ starts the wake edge
XPRB REQB BUSYB VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XPRC
XNRC REQB CEN RSTK VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sleep edge is not timed
XNRB RSTK BUSYB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNRC

* SLEEP DELAY
* The long pMOS charges a MIM plate slowly and the nMOS empties it at once, so only the sleep edge is delayed.
XPDL DELAY REQB VA VA sg13_lv_pmos w=0.15u l=1.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the delay, at least 5 ns at ff 70 C
XNDL DELAY REQB DKN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ empties the plate within a nanosecond at ss
XCDL DELAY VSS cap_cmim w=4u l=4u $ about 24 fF
* VAOK low holds the plate charged, so the delay has already ended when Va comes up with CEN high, and the domain
* does not wake for one delay while Va is still below the logic's working range. XNDV cuts the discharge meanwhile,
* because below about 0.45 V BUSY floats and REQB sat near mid-rail, and XNDL then won against XPDV.
XPDV DELAY VAOK VA VA sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ fills the plate before VAOK rises on only 0.3 to 0.45 V of gate drive; off deep once Va is up
XNDV DKN VAOK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gate at Vmax, so XNDL keeps its speed
XPDT TIMEB DELAY VA VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in standby
XNDT TIMEB DELAY VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ balances XPDT

* SLEEP
* CEN low clears SLEEP at once without waiting for the plate, and VAOK low forces it high while Va comes up.
XPCI CENB CEN VA VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ wake path
XNCI CENB CEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ wake path, off in standby
XPSO SLEEPN VAOK VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ VAOK override
XPSC SLEEPN CENB SKP VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sleep edge, series pair
XPSA SKP TIMEB VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sleep edge, series pair
XNSO SLEEPN VAOK SKN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ wake edge
XNSC SKN CENB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ wake edge from CEN
XNSA SKN TIMEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds SLEEP low until the delay ends
XPSB SLEEPB SLEEPN VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ wake edge
XNSB SLEEPB SLEEPN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while awake
XPSS SLEEP SLEEPB VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sleep edge into the clamps
XNSS SLEEP SLEEPB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ releases about 40 fF of clamp gates within a nanosecond at ss

* HEADER GATE
XLS SLEEP VA VMAX HOFF HON VSS level_shifter
XPLH HOFF VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds HON low, so the header off, while VAOK is low
XPGH HGATE HON VMAX VMAX sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ turns the header off within a few nanoseconds
XPGF HGATE FULLH VMAX VMAX sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ holds the main header off until VAP is near Va, so its gate does not float up on VAP's edge
XPGV HGATE VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the header off while Va comes up
* Two off devices in the pull-down stack keep the Vmax leakage of this wide driver low.
XNGH1 HGATE HON NG1 VSS sg13_lv_nmos w=6.00u l=0.13u ng=1 as=2.040p ad=2.040p ps=12.68u pd=12.68u $ stacked with XNGA, so XNGA sets the edge
XNGA NG1 FULLH NG2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ narrow, so the main gate falls gently onto a domain that is nearly charged
XNGV NG2 VAOK VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=1 as=2.040p ad=2.040p ps=12.68u pd=12.68u $ as XNGH1

* NEAR VA
* VAP past about half of Va lets the main header on. The trigger follows Va, so the main header never meets an
* empty domain, at 1.08 V as at 0.7 V.
XPNR NEARB VAP VA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ trips near half of Va
XNNR NEARB VAP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ balances XPNR
XPNF FULL NEARB VA VMAX sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ drives the shifter input
XNNF FULL NEARB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=2.00u pd=2.00u $ clears FULL in standby
XLF FULL VA VMAX FULLH FULLBH VSS level_shifter

* WAKE HEADER GATE
* XPWD is a diode that mirrors the sink current into XPHW, so at high Va and fast corners the inrush is set by
* the sink and the width ratio. At ss and Va 0.7 V the diode leaves too little headroom to limit, so XPHW is
* simply on. AWAKE cuts the diode and the sink then pulls XPHW fully on.
XPWU WGATE HON VMAX VMAX sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ turns the wake header off with the main one
XPWV WGATE VAOK VMAX VMAX sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds it off while Va comes up
XPWA WDA AWAKE VA VMAX sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ cuts the diode once awake, small load on AWAKE
XPWB WDB HOFF WDA VMAX sg13_lv_pmos w=4.00u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ cuts the diode in standby, wide so the mirror sees Va
XPWD WGATE WGATE WDB VMAX sg13_lv_pmos w=10.00u l=0.13u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u $ a tenth of XPHW, same length and well
XNWS WGATE HON WS1 VSS sg13_lv_nmos w=1.10u l=0.50u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ sets the sink current, which the width ratio scales into the inrush
XNWF WS1 HON WS2 VSS sg13_lv_nmos w=1.10u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ minimum-length foot, because the long channel alone leaks from Vmax at ff 70 C
XNWV WS2 VAOK VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as XNGV

* HEADER
* n-well and gate at Vmax when off, so both headers sit deep in reverse bias. Together they are the 160 um of the
* single header they replace, so the off leakage and the on resistance are unchanged.
XPHW VAP WGATE VA VMAX sg13_lv_pmos w=96u l=0.13u ng=12 as=16.32p ad=16.32p ps=108u pd=108u $ charges VAP alone, wide enough for the wake at ss 0 C and Vmax 1.32 V
XPH VAP HGATE VA VMAX sg13_lv_pmos w=64u l=0.13u ng=8 as=10.88p ad=10.88p ps=72u pd=72u $ the rest of the width for the access current

* VAP DISCHARGE
* VAP is emptied in standby. Left floating it decays over microseconds on the domain's own leakage, while the
* header's junctions and gate overlap feed it from Vmax, so the standby current would never settle.
XNDIS VAP SLEEP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ empties 1.6 pF within about 100 ns at ss

* SETTLE DETECTOR
* XPCA mirrors XPCB with its source on VAP and three times its width, so POWER rises once VAP is within
* about 25 mV of Va. The detector draws current only between SLEEP falling and AWAKE rising.
XPCB GREF GREF VA VA sg13_lv_pmos w=1.00u l=0.30u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ reference side, small gate load so GREF settles within the wake
XPCA POWER GREF VAP VA sg13_lv_pmos w=3.00u l=0.30u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u $ width ratio sets the trip point
XNCR GREF ENABLE SINKR VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal sinks of several microamps, so GREF settles within a nanosecond
XNFR SINKR ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum-length foot, because a 1 um channel alone leaks over 1 nA at ff 70 C
XNCA POWER ENABLE SINKA VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XNCR
XNFA SINKA ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XNFR
XPCZ GREF ENABLE VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks GREF at Va, so it starts from a known level
XNCZ POWER ENABLEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clears POWER before each wake

* DETECTOR ENABLE
XPEA ENA SLEEP VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-up of the NOR, starts the detector early in the wake
XPEB ENABLE AWAKE ENA VA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XPEA
XNEA ENABLE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate load
XNEB ENABLE AWAKE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNEA
XPEI ENABLEB ENABLE VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter
XNEI ENABLEB ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ inverter

* AWAKE LATCH
* Set by POWER while enabled, cleared by SLEEP.
XPRA SETN POWER VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND of POWER and ENABLE
XPRE SETN ENABLE VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same NAND
XNRA SETN POWER SNK VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same NAND
XNRE SNK ENABLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same NAND
XPQS AWAKE SETN VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the reset gate of BUSY
XPQB AWAKE AWAKEN VA VMAX sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XPQS
XNQS AWAKE SETN QK VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds AWAKE low in standby
XNQB QK AWAKEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNQS
XPNS AWAKEN SLEEPB VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the latch
XPNQ AWAKEN AWAKE VA VA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPNS
XNNS AWAKEN SLEEPB NK VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in standby
XNNQ NK AWAKE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNNS
.ends
