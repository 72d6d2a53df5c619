phase_gate_tb: phase gate between the non-overlap generator and one power unit, 10 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param period=100n
.csparam vdd={vdd}
.include ../../cells/wr_nov.spice
.include ../../cells/wr_phase_gate.spice
.include ../../cells/wr_power_unit.spice
.options num_threads=1

VDD vdd 0 {vdd}
VGATE vdd_gate 0 {vdd}
VCLOCK clock_source 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
RCLOCK clock_source clk 1k
* mux output wire
CCLK clk 0 20f
XNOV clk ph1 ph2 vdd 0 wr_nov

* nine further phase gates and the phase wire across the array
CPH1 ph1 0 {9*4f+100f}
CPH2 ph2 0 {9*4f+100f}
VPROBE ph1 ph1_gate 0

* decoder outputs through their drive resistance
VON on_source 0 {vdd}
RON on_source on 1k
ROFF off 0 1k

* every group enabled, into one unit with its plate rails
XGATE ph1_gate ph2 on on on on on on on on on
+ gt1n gt1p gb1n gb1p gt2n gt2p gb2n gb2p vdd_gate 0 wr_phase_gate
XUNIT vout 0 vdd nm gt1n gt1p gb1n gb1p gt2n gt2p gb2n gb2p vdd 0 wr_power_unit
* gate output wire
CW1 gt1n 0 30f
CW2 gt1p 0 30f
CW3 gb1n 0 30f
CW4 gb1p 0 30f
CW5 gt2n 0 30f
CW6 gt2p 0 30f
CW7 gb2n 0 30f
CW8 gb2p 0 30f
VOUT vout 0 1.0
VNM nm 0 0.8

* groups T1 and B2 deselected, then the enable low
XSELECT ph1 ph2 on off off on on on on off off
+ s_gt1n s_gt1p s_gb1n s_gb1p s_gt2n s_gt2p s_gb2n s_gb2p vdd 0 wr_phase_gate
XENABLE ph1 ph2 off on on on on on on on on
+ e_gt1n e_gt1p e_gb1n e_gb1p e_gt2n e_gt2p e_gb2n e_gb2p vdd 0 wr_phase_gate
CS1 s_gt1n 0 45f
CS2 s_gt1p 0 45f
CS3 s_gb2n 0 45f
CS4 s_gb2p 0 45f
CE1 e_gt1n 0 45f
CE2 e_gt1p 0 45f
CE3 e_gt2n 0 45f
CE4 e_gt2p 0 45f

.control
save v(ph1) v(ph2) v(gt1n) v(gt1p) v(gt2n) v(gt2p) v(xunit.nt1) v(xunit.pt1) v(xunit.nt2) v(xunit.pt2)
+ v(s_gt1n) v(s_gt1p) v(s_gb2n) v(s_gb2p) v(e_gt1n) v(e_gt1p) v(e_gt2n) v(e_gt2p) i(VGATE) i(VPROBE)
tran 10p 330n
set failed = 0
let half = $&vdd/2
let low = 0.1*$&vdd
let high = 0.9*$&vdd

* phase to gate output, the edges after 200 ns
let ph1_up = -1
let ph1_down = -1
let gt1n_down = -1
let gt1n_up = -1
let gt1p_up = -1
let gt1p_down = -1
meas tran ph1_up when v(ph1)=$&half rise=1 td=200n
meas tran ph1_down when v(ph1)=$&half fall=1 td=200n
meas tran gt1n_down when v(gt1n)=$&half fall=1 td=200n
meas tran gt1n_up when v(gt1n)=$&half rise=1 td=200n
meas tran gt1p_up when v(gt1p)=$&half rise=1 td=200n
meas tran gt1p_down when v(gt1p)=$&half fall=1 td=200n

* output edges into the unit, 10 to 90 percent
let n_fall_a = -1
let n_fall_b = -1
let n_rise_a = -1
let n_rise_b = -1
let p_rise_a = -1
let p_rise_b = -1
let p_fall_a = -1
let p_fall_b = -1
meas tran n_fall_a when v(gt1n)=$&high fall=1 td=200n
meas tran n_fall_b when v(gt1n)=$&low fall=1 td=200n
meas tran n_rise_a when v(gt1n)=$&low rise=1 td=200n
meas tran n_rise_b when v(gt1n)=$&high rise=1 td=200n
meas tran p_rise_a when v(gt1p)=$&low rise=1 td=200n
meas tran p_rise_b when v(gt1p)=$&high rise=1 td=200n
meas tran p_fall_a when v(gt1p)=$&high fall=1 td=200n
meas tran p_fall_b when v(gt1p)=$&low fall=1 td=200n

* non-overlap at the switch gates of the top plate
* phase 1 nmos and pmos off before either phase 2 switch is on, and the reverse
let nt1_off = -1
let pt1_off = -1
let nt2_on = -1
let pt2_on = -1
let nt2_off = -1
let pt2_off = -1
let nt1_on = -1
let pt1_on = -1
meas tran nt1_off when v(xunit.nt1)=$&half fall=1 td=200n
meas tran pt1_off when v(xunit.pt1)=$&half rise=1 td=200n
meas tran nt2_on when v(xunit.nt2)=$&half rise=1 td=200n
meas tran pt2_on when v(xunit.pt2)=$&half fall=1 td=200n
meas tran nt2_off when v(xunit.nt2)=$&half fall=1 td=280n
meas tran pt2_off when v(xunit.pt2)=$&half rise=1 td=280n
meas tran nt1_on when v(xunit.nt1)=$&half rise=1 td=280n
meas tran pt1_on when v(xunit.pt1)=$&half fall=1 td=280n

* supply of one gate and its phase input charge
let supply = 0
let charge = 0
meas tran supply avg i(VGATE) from=210n to=310n
meas tran charge integ i(VPROBE) from=205n to=215n

* deselected groups and the enable hold their outputs off
let window = time ge 200n
let s_n_min = vecmin(v(s_gt1n)*window + $&vdd*(1-window))
let s_n_min2 = vecmin(v(s_gb2n)*window + $&vdd*(1-window))
let s_p_max = vecmax(v(s_gt1p)*window)
let s_p_max2 = vecmax(v(s_gb2p)*window)
let e_n_min = vecmin(v(e_gt1n)*window + $&vdd*(1-window))
let e_n_min2 = vecmin(v(e_gt2n)*window + $&vdd*(1-window))
let e_p_max = vecmax(v(e_gt1p)*window)
let e_p_max2 = vecmax(v(e_gt2p)*window)
if s_n_min < high or s_n_min2 < high or e_n_min < high or e_n_min2 < high
  echo "an off group pulled its nmos gate output low"
  set failed = 1
end
if s_p_max > low or s_p_max2 > low or e_p_max > low or e_p_max2 > low
  echo "an off group raised its pmos gate output"
  set failed = 1
end

if ph1_up < 0 or ph1_down < 0 or gt1n_down < 0 or gt1n_up < 0 or gt1p_up < 0 or gt1p_down < 0
  echo "a gate output did not switch"
  set failed = 1
end
if n_fall_b < 0 or n_rise_b < 0 or p_rise_b < 0 or p_fall_b < 0
  echo "a gate output edge did not complete"
  set failed = 1
end
if nt1_off < 0 or pt1_off < 0 or nt2_on < 0 or pt2_on < 0 or nt2_off < 0 or pt2_off < 0 or nt1_on < 0 or pt1_on < 0
  echo "a switch gate did not switch"
  set failed = 1
end
if $failed = 1
  echo "phase_gate_tb failed"
  quit 1
end

let delay_n_on = (gt1n_down - ph1_up)*1e12
let delay_n_off = (gt1n_up - ph1_down)*1e12
let delay_p_on = (gt1p_up - ph1_up)*1e12
let delay_p_off = (gt1p_down - ph1_down)*1e12
let edge_n_fall = (n_fall_b - n_fall_a)*1e12
let edge_n_rise = (n_rise_b - n_rise_a)*1e12
let edge_p_rise = (p_rise_b - p_rise_a)*1e12
let edge_p_fall = (p_fall_b - p_fall_a)*1e12
let last_off_12 = (nt1_off + pt1_off + abs(nt1_off - pt1_off))/2
let first_on_12 = (nt2_on + pt2_on - abs(nt2_on - pt2_on))/2
let last_off_21 = (nt2_off + pt2_off + abs(nt2_off - pt2_off))/2
let first_on_21 = (nt1_on + pt1_on - abs(nt1_on - pt1_on))/2
let dead_12 = (first_on_12 - last_off_12)*1e9
let dead_21 = (first_on_21 - last_off_21)*1e9
let supply_ua = -supply*1e6
let input_ff = charge/$&vdd*1e15
echo "gate_delay_n_on_ps = $&delay_n_on"
echo "gate_delay_n_off_ps = $&delay_n_off"
echo "gate_delay_p_on_ps = $&delay_p_on"
echo "gate_delay_p_off_ps = $&delay_p_off"
echo "gate_n_fall_ps = $&edge_n_fall"
echo "gate_n_rise_ps = $&edge_n_rise"
echo "gate_p_rise_ps = $&edge_p_rise"
echo "gate_p_fall_ps = $&edge_p_fall"
echo "switch_dead_time_ph1_to_ph2_ns = $&dead_12"
echo "switch_dead_time_ph2_to_ph1_ns = $&dead_21"
echo "gate_supply_10mhz_ua = $&supply_ua"
echo "gate_phase_input_ff = $&input_ff"
.endc
.end
