wensley-rail start-up from a supply ramp into 4 kOhm and 2 nF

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
.include cells/wr_por.spice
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
.param ramp = 10u
.param tstop = 24u
.csparam tstop = {tstop}
.csparam vdd = {vdd}

* supply, 10 us ramp through the package
VSUPPLY supply 0 pwl(0 0 {ramp} {vdd})
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n
VGND vss 0 0

* bench reference
VREF ref_source 0 0.5
RREF ref_source vref 10k
CREF vref 0 1p

* ratio pins strapped to the ramping supply through 10 kOhm
VR5 rs5 0 pwl(0 0 {ramp} {floor(p/4)*vdd})
VR4 rs4 0 pwl(0 0 {ramp} {(floor(p/2) - 2*floor(p/4))*vdd})
VR3 rs3 0 pwl(0 0 {ramp} {(p - 2*floor(p/2))*vdd})
VR2 rs2 0 pwl(0 0 {ramp} {floor(q/4)*vdd})
VR1 rs1 0 pwl(0 0 {ramp} {(floor(q/2) - 2*floor(q/4))*vdd})
VR0 rs0 0 pwl(0 0 {ramp} {(q - 2*floor(q/2))*vdd})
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

* load
RLOAD vout vss 4k
CLOAD vout vss 2n
CTEST test_out vss 10p
RTESTLOAD test_out vss 1meg

XDUT vdd_pin vss vout vref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ test_en rst_n clk_test test_out ratio_err wr_top

* klu solves the converter's matrix about a quarter faster than the default sparse solver
.options klu

.control
set num_threads=1
* the logic's bridges are xspice devices, for which ngspice cuts trtol to 1 over the whole circuit
* and takes several times the steps on every clock edge, so the analog default is set back
set xtrtol=7
save vout vdd_pin xdut.clk xdut.xcore.vctrl xdut.xcore.boost xdut.xcore.xovr.tripped xdut.por_n
tran 2n $&tstop uic
wrdata waves.txt v(vout) v(xdut.xcore.vctrl) v(xdut.xcore.boost) v(xdut.xcore.xovr.tripped)

* last whole switching periods, split in two halves for the drift
let window_end = $&tstop
let window_start = window_end - 3u
let window_middle = window_end - 1.5u
let half_vdd = $&vdd/2
let first_edge = -1
let middle_edge = -1
let last_edge = -1
meas tran first_edge when v(xdut.clk)=half_vdd rise=1 from=$&window_start to=$&window_end
meas tran middle_edge when v(xdut.clk)=half_vdd rise=1 from=$&window_middle to=$&window_end
meas tran last_edge when v(xdut.clk)=half_vdd rise=last from=$&window_start to=$&window_end
if first_edge < 0 or middle_edge <= first_edge or last_edge <= middle_edge
  echo "function: fewer than two clock periods in the window"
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
  echo "function: no mean of vout or vctrl"
  quit 1
end
let vout_lowest = -1
let vout_highest = -1
meas tran vout_lowest min v(vout) from=$&first_edge to=$&last_edge
meas tran vout_highest max v(vout) from=$&first_edge to=$&last_edge
if vout_lowest < 0 or vout_highest < 0
  echo "function: no minimum or maximum of vout"
  quit 1
end
let vout_min_mv = 1000*vout_lowest
let vout_max_mv = 1000*vout_highest
echo "vout_min_mv = $&vout_min_mv"
echo "vout_max_mv = $&vout_max_mv"
let vout_mv = 1000*(vout_first*(middle_edge - first_edge) + vout_second*(last_edge - middle_edge))/(last_edge - first_edge)
let vout_drift_mv = 1000*(vout_second - vout_first)
let vctrl_drift_mv = 1000*(vctrl_second - vctrl_first)
echo "vout_mv = $&vout_mv"
echo "vout_drift_mv = $&vout_drift_mv"
echo "vctrl_drift_mv = $&vctrl_drift_mv"

* comparator trips inside the window
let points = length(time)
let inside = (time[1,points-1] ge first_edge)*(time[1,points-1] le last_edge)
let boost_high = v(xdut.xcore.boost) gt half_vdd
let over_high = v(xdut.xcore.xovr.tripped) gt half_vdd
let boost_trips = mean(inside*((boost_high[1,points-1] - boost_high[0,points-2]) gt 0.5))*(points-1)
let over_trips = mean(inside*((over_high[1,points-1] - over_high[0,points-2]) gt 0.5))*(points-1)
echo "boost_trips = $&boost_trips"
echo "over_trips = $&over_trips"
eprvcd xdut.xlogic.en_s2_d xdut.xlogic.en_s1_d xdut.xlogic.en_nm_d xdut.xlogic.en_sx_d xdut.xlogic.en_nx_d
+ xdut.xlogic.x2_vdd_d xdut.xlogic.x2_vss_d xdut.xlogic.x2_nm_d xdut.xlogic.x1_vdd_d xdut.xlogic.x1_vss_d
+ xdut.xlogic.x1_nm_d xdut.xlogic.xl_vdd_d xdut.xlogic.xl_vss_d xdut.xlogic.xl_nm_d xdut.xlogic.xm_vdd_d
+ xdut.xlogic.xm_vss_d xdut.xlogic.byp_d xdut.xlogic.mode_d xdut.xlogic.wneg_nx_d xdut.xlogic.wpos_nx_d
+ xdut.xlogic.hn_vout_d xdut.xlogic.hp_vout_d xdut.xlogic.hn_out1_d xdut.xlogic.hp_out1_d xdut.xlogic.hn_nm_d
+ xdut.xlogic.hp_nm_d xdut.xlogic.hn_x2_d xdut.xlogic.hp_x2_d xdut.xlogic.hn_x1_d xdut.xlogic.hp_x1_d
+ xdut.xlogic.hn_xl_d xdut.xlogic.hp_xl_d xdut.xlogic.ratio_err_d xdut.xlogic.tap0_d xdut.xlogic.tap1_d > logic.vcd
* code on the pins, for the comparison with the decoding
echo "$&p $&q" > logic_code.txt
rusage totcputime
.endc
.end
