wensley-rail test mode ratio, open loop at 10 MHz, settled from both sides

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include cells/wr_power_unit.spice
.include cells/wr_power_unit_hv.spice
.include cells/wr_phase_gate.spice
.include cells/wr_ls_neg.spice
.include cells/wr_ls_pos.spice
.include cells/wr_nov.spice
.include cells/wr_clk_mux.spice
.include cells/wr_vco.spice
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_droop_cmp.spice
.include cells/wr_test_mux.spice
.include cells/wr_test_div.spice
.include build/rtl/wr_decoder.spice
.include cells/wr_power_array.spice
.include cells/wr_error_amp.spice
.include cells/wr_test_buf.spice

.param p = 3
.param q = 5
.param target = {p/q*vdd}
.param window = 1u
.csparam window = {window}
.csparam p = {p}
.csparam q = {q}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n
VGND vss 0 0

VREF ref_source 0 0.5
RREF ref_source vref 10k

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

* test mode, 10 MHz bench clock with 1 ns edges through 100 Ohm
RTEST test_src test_en 10k
VTEST test_src 0 {vdd}
RRESET reset_src rst_n 10k
VRESET reset_src 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
RCLK clk_src clk_test 100

* two converters, precharged 40 mV above and below the target
XHIGH vdd_pin vss vout_high vref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ test_en rst_n clk_test test_out_high ratio_err_high wr_top
XLOW vdd_pin vss vout_low vref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ test_en rst_n clk_test test_out_low ratio_err_low wr_top
CHIGH vout_high vss 2n
CLOW vout_low vss 2n
IHIGH vout_high vss 2u
ILOW vout_low vss 2u
CTESTH test_out_high vss 10p
RTESTH test_out_high vss 1meg
CTESTL test_out_low vss 10p
RTESTL test_out_low vss 1meg

* internal rails start at their ideal levels, so only vout is left to settle
.param low_mode = {p/q < 0.5 ? 1 : 0}
.param nx_ideal = {low_mode ? -target : 2*vdd - target}
.ic v(vout_high)={target + 0.04} v(vout_low)={target - 0.04}
.ic v(xhigh.nm)={vdd - target} v(xlow.nm)={vdd - target}
.ic v(xhigh.nx)={nx_ideal} v(xlow.nx)={nx_ideal}

.control
set num_threads=1
save vout_high vout_low vdd_pin xhigh.nx xhigh.vneg xhigh.vpos xlow.nx
let stop_time = 6u
let rounds = 0
let agreed = 0
while rounds < 2
  tran 2n $&stop_time
  let window_start = stop_time - $&window
  meas tran mean_high avg v(vout_high) from=$&window_start to=$&stop_time
  meas tran mean_low avg v(vout_low) from=$&window_start to=$&stop_time
  meas tran mean_supply avg v(vdd_pin) from=$&window_start to=$&stop_time
  meas tran mean_nx avg v(xhigh.nx) from=$&window_start to=$&stop_time
  meas tran mean_vneg avg v(xhigh.vneg) from=$&window_start to=$&stop_time
  meas tran mean_vpos avg v(xhigh.vpos) from=$&window_start to=$&stop_time
  let gap = abs(mean_high - mean_low)
  if gap < 2m
    let agreed = 1
    break
  end
  let stop_time = 2*stop_time
  let rounds = rounds + 1
end

* the worse of the two settled errors, against the ratio of the supply at the pin
let ideal = $&p/$&q*mean_supply
let error_high = 1000*(mean_high - ideal)
let error_low = 1000*(mean_low - ideal)
let err = error_high
if abs(error_low) > abs(error_high)
  let err = error_low
end
let gap_mv = 1000*gap
let settle_us = 1e6*stop_time
let nx_mv = 1000*mean_nx
let vneg_mv = 1000*mean_vneg
let vpos_mv = 1000*mean_vpos
echo "nx_mv = $&nx_mv"
echo "vneg_mv = $&vneg_mv"
echo "vpos_mv = $&vpos_mv"
echo "settle_us = $&settle_us"
echo "gap_mv = $&gap_mv"
if agreed
  echo "err_mv = $&err"
else
  echo "the runs from above and below did not agree within 2 mV, so no settled error is printed"
end
rusage totcputime
.endc
.end
