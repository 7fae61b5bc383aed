standby switch wake, sleep delay and standby current with the gated periphery

* SUPPLIES
vva va_in 0 {vdd}
rva va_in VA 1
vvmax vmax_in 0 {vmax}
rvmax vmax_in VMAX 1
vtb VA_TB 0 {vdd}
vtbmax VMAX_TB 0 {vmax}

* INPUTS
* Wake at 20 ns and sleep at 80 ns with BUSY low. The control is clocked once, the published wake time after
* CEN falls, and must start its access. Wake again at 400 ns, BUSY rises at 440 ns, CEN rises at 442 ns while
* BUSY is still high, and BUSY falls at 460 ns. The clock's buffer rises about 0.5 ns later than CEN's falls at ss,
* so its source leads by that much.
.param wake_published_ns=19.8
.csparam wake_published_ns={wake_published_ns}
vclk CLK_IN 0 pwl(0 0 {(19.5+wake_published_ns)*1e-9} 0 {(19.6+wake_published_ns)*1e-9} {vdd} {(29.5+wake_published_ns)*1e-9} {vdd} {(29.6+wake_published_ns)*1e-9} 0)
vcen CEN_IN 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd} 400n {vdd} 400.1n 0 442n 0 442.1n {vdd})
vbusy BUSY_IN 0 pwl(0 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0)
xbc CEN CEN_IN VA_TB 0 sg13g2_buf_2
xbb BUSY BUSY_IN VA_TB 0 sg13g2_buf_2
xbclk CLK CLK_IN VA_TB 0 sg13g2_buf_2
xbok VAOK VMAX_TB VMAX_TB 0 sg13g2_buf_2
xblow VAOK_LOW 0 VMAX_TB 0 sg13g2_buf_2
xbz ZERO 0 VA_TB 0 sg13g2_buf_2

* SWITCH
x1 CEN BUSY VAOK VA_SW VMAX_SW VAP_SW SLEEP AWAKE 0 standby_switch
vmeas_va VA VA_SW 0
vmeas_vmax VMAX VMAX_SW 0
vmeas_vap VAP_SW VAP 0
c_sleep SLEEP 0 40f $ about 30 clamp gates and their wire

* SWITCH HELD BY VAOK
* x2 sees the same CEN with VAOK low and must keep its header gate at Vmax, SLEEP high and AWAKE low.
xbz2 BUSY_HELD 0 VA_TB 0 sg13g2_buf_2
x2 CEN BUSY_HELD VAOK_LOW VA VMAX VAP_HELD SLEEP_HELD AWAKE_HELD 0 standby_switch
c_vap_held VAP_HELD 0 1.6p $ the VAP load measured at wake by x1
c_sleep_held SLEEP_HELD 0 40f

* HEADER LEAKAGE
* x3 sleeps throughout with its VAP held at 0 V through a meter, so the header's off current is read with all of Va
* across it and without the displacement current of a domain that is still discharging.
x3 VA_TB BUSY_HELD VAOK VA VMAX VAP_PINNED SLEEP_PINNED AWAKE_PINNED 0 standby_switch
vmeas_header VAP_PINNED 0 0
c_sleep_pinned SLEEP_PINNED 0 40f

* CONTROL ON VAP
* Its own BUSY output is left on a spare net, and the switch sees the bench BUSY.
xctl CLK CEN ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO
+ S0_0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7
+ M0 M1 M2 M3 M4 M5 M6 M7 LAT RA0 RA1 RA2 RA3 DEC_EN WLEN0 WLEN1 PCHB0 PCHB1 RD0 RD1 WR0 WR1
+ WE0 WE1 SAE0 SAE1 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 BUSY_CTL AWAKE VAP 0 control

* ROW DECODER ON VAP
xdec RA0 RA1 RA2 RA3 DEC_EN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15 VAP 0 row_decoder

* SENSE AMPLIFIERS ON VAP
xsa0_0 VA_TB VA_TB SAE0 S0_0 VAP 0 sense_amp
xsa0_1 VA_TB VA_TB SAE0 S0_1 VAP 0 sense_amp
xsa0_2 VA_TB VA_TB SAE0 S0_2 VAP 0 sense_amp
xsa0_3 VA_TB VA_TB SAE0 S0_3 VAP 0 sense_amp
xsa0_4 VA_TB VA_TB SAE0 S0_4 VAP 0 sense_amp
xsa0_5 VA_TB VA_TB SAE0 S0_5 VAP 0 sense_amp
xsa0_6 VA_TB VA_TB SAE0 S0_6 VAP 0 sense_amp
xsa0_7 VA_TB VA_TB SAE0 S0_7 VAP 0 sense_amp
xsa1_0 VA_TB VA_TB SAE1 S1_0 VAP 0 sense_amp
xsa1_1 VA_TB VA_TB SAE1 S1_1 VAP 0 sense_amp
xsa1_2 VA_TB VA_TB SAE1 S1_2 VAP 0 sense_amp
xsa1_3 VA_TB VA_TB SAE1 S1_3 VAP 0 sense_amp
xsa1_4 VA_TB VA_TB SAE1 S1_4 VAP 0 sense_amp
xsa1_5 VA_TB VA_TB SAE1 S1_5 VAP 0 sense_amp
xsa1_6 VA_TB VA_TB SAE1 S1_6 VAP 0 sense_amp
xsa1_7 VA_TB VA_TB SAE1 S1_7 VAP 0 sense_amp

* WRITE DRIVERS
xwd0_0 DR0 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_1 DR1 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_2 DR2 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_3 DR3 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_4 DR4 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_5 DR5 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_6 DR6 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd0_7 DR7 WE0 VA_TB VA_TB VA VAP 0 write_driver
xwd1_0 DR0 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_1 DR1 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_2 DR2 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_3 DR3 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_4 DR4 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_5 DR5 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_6 DR6 WE1 VA_TB VA_TB VA VAP 0 write_driver
xwd1_7 DR7 WE1 VA_TB VA_TB VA VAP 0 write_driver

* WIRE
c_vap VAP 0 100f $ VAP mesh across the periphery

* STANDBY START
* The run starts in standby, and the operating point is solved with its standby state held: VAP and the held VAP at
* 0 V, SLEEP at Va, x1's header gate at Vmax and the sleep-delay plates charged. As guesses only (.nodeset), the
* operating point failed at ss, 0 C with every node NaN, and at sf once the plates' discharge was cut by VAOK.
.ic v(vap)=0 v(vap_held)=0 v(sleep)={vdd} v(x1.hgate)={vmax}
+ v(x1.delay)={vdd} v(x2.delay)={vdd} v(x3.delay)={vdd} v(x1.dkn)=0 v(x2.dkn)=0 v(x3.dkn)=0

.control
* KLU, as in the whole-macro decks: with the default solver the tt run stopped 13 ns into the wake.
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu
save v(cen) v(clk) v(busy) v(busy_ctl) v(xctl.busyrb) v(va) v(vmax) v(vap) v(sleep) v(awake) v(x2.hgate) v(sleep_held) v(awake_held) i(vmeas_va) i(vmeas_vmax) i(vmeas_vap) i(vmeas_header)
* Steps are capped at 2 ns. A 0.2 ns cap cost three times the run for the same figures, and caps of 5 and 10 ns
* stopped on "time step too small" at the VA node just after the wake.
tran 0.2n 2500n 0 2n
let va_now = v(va)[0]
let va_half = va_now / 2
let vap_near = 0.95 * va_now

* wake
* It ends once VAP is within 5% of Va and the nine flip-flops reset by BUSYRB would take a clock. Their recovery,
* RESET_B past half of Va to CLK past half of Va, was measured on sg13g2_dfrbpq_1 at ss, 0 C, Va 0.7 V, with
* RESET_B from an and2_1 loaded by nine of them: a clock 2.45 ns after RESET_B was taken cleanly, 2.40 ns only
* just, and 2.37 ns not at all.
let recovery_ns = 2.45
meas tran t_wake_cen when v(cen)=$&va_half fall=1
meas tran t_wake_vap when v(vap)=$&vap_near rise=1 td=20n
meas tran t_wake_awake when v(awake)=$&va_half rise=1
meas tran t_wake_reset when v(xctl.busyrb)=$&va_half rise=1
let wake_vap_ns = (t_wake_vap - t_wake_cen) * 1e9
let wake_awake_ns = (t_wake_awake - t_wake_cen) * 1e9
let wake_reset_ns = (t_wake_reset - t_wake_cen) * 1e9 + recovery_ns
let wake_ns = max(wake_vap_ns, wake_reset_ns)
let wake_slack_ns = wake_published_ns - wake_ns

* access clocked the published wake time after CEN falls
meas tran t_clock when v(clk)=$&va_half rise=1
meas tran busy_high max v(busy_ctl) from=$&t_clock to=80n
let clock_after_cen_ns = (t_clock - t_wake_cen) * 1e9
let busy_started = busy_high gt va_half
meas tran vap_at_awake find v(vap) when v(awake)=$&va_half rise=1
let awake_gap_mv = (va_now - vap_at_awake) * 1e3

* inrush from Va over the wake, up to the clock
meas tran wake_peak max i(vmeas_va) from=$&t_wake_cen to=$&t_clock
let wake_peak_ma = wake_peak * 1e3

* sleep with BUSY low
meas tran t_sleep_cen when v(cen)=$&va_half rise=1
meas tran t_sleep_rise when v(sleep)=$&va_half rise=1
let sleep_idle_ns = (t_sleep_rise - t_sleep_cen) * 1e9
meas tran awake_off_max max v(awake) from=380n to=399n
let awake_standby_mv = awake_off_max * 1e3

* CEN rising while BUSY is high
meas tran t_busy_cen when v(cen)=$&va_half rise=2
meas tran t_busy_fall when v(busy)=$&va_half fall=1
meas tran sleep_busy_max max v(sleep) from=$&t_busy_cen to=$&t_busy_fall
meas tran t_sleep_busy when v(sleep)=$&va_half rise=2
let sleep_busy_ns = (t_sleep_busy - t_busy_fall) * 1e9
let sleep_early_mv = sleep_busy_max * 1e3
let sleep_delay_ns = min(sleep_idle_ns, sleep_busy_ns)

* settled standby
* The gated domain's inner nodes leak off below threshold, so the Vmax current falls roughly as 1/t after the sleep
* (1.01 nA at 800 to 1000 ns, 0.19 nA at 2300 to 2500 ns, ss). The window stays where it was, so the figure
* compares with earlier runs; the stretch before it costs little at the 2 ns cap.
meas tran i_hdr avg i(vmeas_header) from=2300n to=2500n
meas tran i_va avg i(vmeas_va) from=2300n to=2500n
meas tran i_vmax avg i(vmeas_vmax) from=2300n to=2500n
meas tran vap_standby avg v(vap) from=2300n to=2500n
let header_off_na = i_hdr * 1e9
let standby_na = (abs(i_va) + abs(i_vmax)) * 1e9
let vap_standby_mv = vap_standby * 1e3

* switch held by VAOK
meas tran held_gate_min min v(x2.hgate) from=1n to=2500n
meas tran held_sleep_min min v(sleep_held) from=1n to=2500n
meas tran held_awake_max max v(awake_held) from=1n to=2500n
let held_gate_mv = (v(vmax)[0] - held_gate_min) * 1e3
let held_sleep_mv = (va_now - held_sleep_min) * 1e3
let held_awake_mv = held_awake_max * 1e3

echo "wake_vap_ns = $&wake_vap_ns"
echo "wake_awake_ns = $&wake_awake_ns"
echo "wake_reset_ns = $&wake_reset_ns"
echo "wake_ns = $&wake_ns"
echo "wake_published_ns = $&wake_published_ns"
echo "wake_slack_ns = $&wake_slack_ns"
echo "clock_after_cen_ns = $&clock_after_cen_ns"
echo "busy_started = $&busy_started"
echo "wake_peak_ma = $&wake_peak_ma"
echo "awake_gap_mv = $&awake_gap_mv"
echo "sleep_idle_ns = $&sleep_idle_ns"
echo "sleep_busy_ns = $&sleep_busy_ns"
echo "sleep_delay_ns = $&sleep_delay_ns"
echo "sleep_early_mv = $&sleep_early_mv"
echo "header_off_na = $&header_off_na"
echo "standby_na = $&standby_na"
echo "vap_standby_mv = $&vap_standby_mv"
echo "awake_standby_mv = $&awake_standby_mv"
echo "held_gate_mv = $&held_gate_mv"
echo "held_sleep_mv = $&held_sleep_mv"
echo "held_awake_mv = $&held_awake_mv"
.endc
.end
