wensley-rail regulation, 50 uA then a step to 500 uA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_power_unit.spice
.include cells/wr_power_unit_hv.spice
.include cells/wr_power_unit_sx.spice
.include cells/wr_phase_gate.spice
.include cells/wr_ls_neg.spice
.include cells/wr_ls_pos.spice
.include cells/wr_nov.spice
.include cells/wr_clk_mux.spice
.include cells/wr_vco.spice
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_droop_cmp.spice
.include cells/wr_over_cmp.spice
.include cells/wr_test_mux.spice
.include cells/wr_test_div.spice
.include cells/wr_power_array.spice
.include cells/wr_error_amp.spice
.include cells/wr_test_buf.spice
.include cells/wr_core.spice
.include build/rtl/wr_decoder_cosim.spice
.include cells/wr_top.spice

* ratio by supply, 2/3 below 1.78 V
.param p = {vdd < 1.78 ? 2 : 3}
.param q = {vdd < 1.78 ? 3 : 5}
.csparam p = {p}
.csparam q = {q}

* 50 uA operating point of each corner, from the settled light-load window of an earlier run
* The fast corner leaks about 3 uA into VOUT at 125 C while the array waits for its enable, so VOUT
* starts 25 mV low there and reaches the set point near the enable instead of the overshoot trip.
.param vout_start = {vdd > 1.9 ? 0.975 : 1.0}
* with slow devices at 1.77 and 1.78 V the VCO ran near its floor from 0.55 V, and the decoder's
* sequence enabled the roles only after 40 us
.include benches/include/process_shift.spice
.param vctrl_start = {vdd < 1.7 ? 0.61 : vdd < 1.9 ? (process_shift > 0.5 ? 0.61 : 0.55) : 0.44}

* times after the array is enabled
* the light-load loop settles with a time constant near 20 us, and the light window holds at least
* three periods, which at the fast corner is 24 us
.param light_span = {vdd > 1.9 ? 24u : 12u}
.param step_after = {40u + light_span}
.param heavy_span = 4u
.param stop_time = {vdd > 1.9 ? 130u : 90u}
.csparam light_span = {light_span}
.csparam step_after = {step_after}
.csparam heavy_span = {heavy_span}
.csparam stop_time = {stop_time}
.csparam half_vdd = {vdd/2}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n

* 50 uA from the moment the roles are enabled, then 500 uA with 10 ns edges
* The select registers run on the vco, so the roles come on about seven clocks after the power-on
* reset, near 14 us at typical and 26 us at the fast corner from the light-load VCTRL. A timer started
* by EN_S2 places the load and its step on the array's own time instead of a guessed one.
BTIMER 0 timer I = v(xdut.en_s2) > {vdd/2} ? 1u : 0
CTIMER timer 0 1p
RTIMER timer 0 1g
BLOAD vout vss I = v(xdut.en_s2) > {vdd/2} ? 50u + 450u*min(max((v(timer) - 1e6*{step_after})/10m, 0), 1) : 0
CLOAD vout vss 2n

VGND vss 0 0

* bench reference
VREF ref_source 0 0.5
RREF ref_source vref 10k
CREF vref 0 1p

* ratio pins through 10 kOhm
VR5 rs5 0 {floor(p/4)*vdd}
VR4 rs4 0 {(floor(p/2) - 2*floor(p/4))*vdd}
VR3 rs3 0 {(p - 2*floor(p/2))*vdd}
VR2 rs2 0 {floor(q/4)*vdd}
VR1 rs1 0 {(floor(q/2) - 2*floor(q/4))*vdd}
VR0 rs0 0 {(q - 2*floor(q/2))*vdd}
RR5 rs5 ratio5 10k
RR4 rs4 ratio4 10k
RR3 rs3 ratio3 10k
RR2 rs2 ratio2 10k
RR1 rs1 ratio1 10k
RR0 rs0 ratio0 10k

* test pins held static
RTEST test_en vss 10k
RRESET rst_n vss 10k
RCLKTEST clk_test vss 10k
CTEST test_out vss 10p
RTESTLOAD test_out vss 1meg

XDUT vdd_pin vss vout vref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ test_en rst_n clk_test test_out ratio_err wr_top

* start near the operating point
.include benches/include/initial_state.spice

.control
set num_threads=1
* the logic's bridges are xspice devices, for which ngspice cuts trtol to 1 over the whole circuit
set xtrtol=7
save vout xdut.en_s2 xdut.clk xdut.xcore.vctrl xdut.xcore.boost xdut.xcore.xovr.tripped
tran 10n $&stop_time
wrdata waves.txt v(vout) v(xdut.xcore.vctrl) v(xdut.xcore.boost) v(xdut.xcore.xovr.tripped)

* array enable and load step
let enabled = -1
meas tran enabled when v(xdut.en_s2)=$&half_vdd rise=1
if enabled < 0
  echo "regulation: the roles were never enabled"
  quit 1
end
let step_time = enabled + $&step_after
if step_time + 6u > $&stop_time
  echo "regulation: the array was enabled too late for the step and the heavy window"
  quit 1
end
let enabled_us = 1e6*enabled
echo "roles enabled at $&enabled_us us"

* whole switching periods in each window, split in two halves for the drift
foreach window 1 2
  if $window = 1
    set load = light
    let window_end = step_time
    let window_start = step_time - $&light_span
  else
    set load = heavy
    let window_end = $&stop_time
    let window_start = window_end - $&heavy_span
  end
  let window_middle = (window_start + window_end)/2
  let first_edge = -1
  let middle_edge = -1
  let last_edge = -1
  meas tran first_edge when v(xdut.clk)=$&half_vdd rise=1 from=$&window_start to=$&window_end
  meas tran middle_edge when v(xdut.clk)=$&half_vdd rise=1 from=$&window_middle to=$&window_end
  meas tran last_edge when v(xdut.clk)=$&half_vdd rise=last from=$&window_start to=$&window_end
  if first_edge < 0 or middle_edge <= first_edge or last_edge <= middle_edge
    echo "regulation: fewer than two clock periods in the $load window"
    quit 1
  end
  let vout_first = -1
  let vout_second = -1
  let vctrl_first = -1
  let vctrl_second = -1
  meas tran vout_first avg v(vout) from=$&first_edge to=$&middle_edge
  meas tran vout_second avg v(vout) from=$&middle_edge to=$&last_edge
  meas tran vctrl_first avg v(xdut.xcore.vctrl) from=$&first_edge to=$&middle_edge
  meas tran vctrl_second avg v(xdut.xcore.vctrl) from=$&middle_edge to=$&last_edge
  if vout_first < 0 or vout_second < 0 or vctrl_first < 0 or vctrl_second < 0
    echo "regulation: no mean in the $load window"
    quit 1
  end
  let vout_mean = (vout_first*(middle_edge - first_edge) + vout_second*(last_edge - middle_edge))/(last_edge - first_edge)
  let vout_drift = 1000*(vout_second - vout_first)
  let vout_lowest = -1
  let vout_highest = -1
  meas tran vout_lowest min v(vout) from=$&first_edge to=$&last_edge
  meas tran vout_highest max v(vout) from=$&first_edge to=$&last_edge
  if vout_lowest < 0 or vout_highest < 0
    echo "regulation: no minimum or maximum of vout in the $load window"
    quit 1
  end
  let vout_min_mv = 1000*vout_lowest
  let vout_max_mv = 1000*vout_highest
  let vctrl_drift = 1000*(vctrl_second - vctrl_first)

  * comparator trips inside the window, which must be none once settled
  let points = length(time)
  let inside = (time[1,points-1] ge first_edge)*(time[1,points-1] le last_edge)
  let boost_high = v(xdut.xcore.boost) gt $&half_vdd
  let over_high = v(xdut.xcore.xovr.tripped) gt $&half_vdd
  let boost_trips = mean(inside*((boost_high[1,points-1] - boost_high[0,points-2]) gt 0.5))*(points-1)
  let over_trips = mean(inside*((over_high[1,points-1] - over_high[0,points-2]) gt 0.5))*(points-1)
  let clock_high = v(xdut.clk) gt $&half_vdd
  let clock_edges = mean(inside*((clock_high[1,points-1] - clock_high[0,points-2]) gt 0.5))*(points-1)
  let clock_mhz = 1e-6*clock_edges/(last_edge - first_edge)
  if $window = 1
    let mean_light = vout_mean
    let vout_50ua_mv = 1000*vout_mean
    echo "vout_50ua_mv = $&vout_50ua_mv"
  else
    let vout_500ua_mv = 1000*vout_mean
    echo "vout_500ua_mv = $&vout_500ua_mv"
  end
  echo "$load window: $&first_edge to $&last_edge s, vout drift $&vout_drift mV, vctrl drift $&vctrl_drift mV"
  echo "{$load}_vout_drift_mv = $&vout_drift"
  echo "{$load}_vout_min_mv = $&vout_min_mv"
  echo "{$load}_vout_max_mv = $&vout_max_mv"
  echo "{$load}_vctrl_drift_mv = $&vctrl_drift"
  echo "{$load}_vctrl_v = $&vctrl_second"
  echo "{$load}_clock_mhz = $&clock_mhz"
  echo "{$load}_boost_trips = $&boost_trips"
  echo "{$load}_over_trips = $&over_trips"
end

* undershoot below the settled light-load mean
let lowest = -1
meas tran lowest min v(vout) from=$&step_time to=$&stop_time
if lowest < 0
  echo "regulation: no minimum after the step"
  quit 1
end
let undershoot_mv = 1000*(mean_light - lowest)
echo "undershoot_mv = $&undershoot_mv"

* logic outputs for the unknown count
eprvcd xdut.xlogic.en_s2_d xdut.xlogic.en_s1_d xdut.xlogic.en_nm_d xdut.xlogic.en_sx_d xdut.xlogic.en_nx_d xdut.xlogic.x2_vdd_d xdut.xlogic.x2_vss_d xdut.xlogic.x2_nm_d xdut.xlogic.x1_vdd_d xdut.xlogic.x1_vss_d xdut.xlogic.x1_nm_d xdut.xlogic.xl_vdd_d xdut.xlogic.xl_vss_d xdut.xlogic.xl_nm_d xdut.xlogic.xm_vdd_d xdut.xlogic.xm_vss_d xdut.xlogic.byp_d xdut.xlogic.mode_d xdut.xlogic.wneg_nx_d xdut.xlogic.wpos_nx_d xdut.xlogic.hn_vout_d xdut.xlogic.hp_vout_d xdut.xlogic.hn_out1_d xdut.xlogic.hp_out1_d xdut.xlogic.hn_nm_d xdut.xlogic.hp_nm_d xdut.xlogic.hn_x2_d xdut.xlogic.hp_x2_d xdut.xlogic.hn_x1_d xdut.xlogic.hp_x1_d xdut.xlogic.hn_xl_d xdut.xlogic.hp_xl_d xdut.xlogic.ratio_err_d xdut.xlogic.tap0_d xdut.xlogic.tap1_d > logic.vcd
* code on the pins, for the comparison with the decoding
echo "$&p $&q" > logic_code.txt
rusage totcputime
.endc
.end
