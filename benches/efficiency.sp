wensley-rail efficiency at 3/5 and 500 uA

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
.include build/rtl/wr_decoder.spice
.include cells/wr_power_array.spice
.include cells/wr_error_amp.spice
.include cells/wr_test_buf.spice
.include cells/wr_core.spice
.include cells/wr_top_gates.spice

.param p = 3
.param q = 5
.csparam p = {p}
.csparam q = {q}
.param vout_start = 1.0
* VCTRL at 500 uA differs by about 40 mV between the process corners
.include benches/include/process_shift.spice
.param vctrl_start = {process_shift > 0.5 ? 0.755 : process_shift < -0.5 ? 0.68 : 0.712}
.csparam half_vdd = {vdd/2}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n

* the load comes on as the array is enabled, after the power-on reset and the break-before-make sequence
BLOAD vout vss i = {500u*0.5}*(1 + tanh(20*(v(xdut.en_s2) - {vdd/2})))
* at the slow corner the sequence ends near 3.5 us, so the run is long enough for a window 1 us after it
.param settle = 1u
.param stop_time = 5.2u
.csparam settle = {settle}
.csparam stop_time = {stop_time}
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
+ test_en rst_n clk_test test_out ratio_err wr_top_gates

* start near the operating point
.include benches/include/initial_state.spice

* The kit-cell flops of the logic lost their state at every corner, because a clock edge from the VCO
* fell inside one time step and the flop's internal nodes jumped with it. Default tolerances and
* trtol=1 make the step follow the edge.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12 trtol=1

.control
set num_threads=1
save vout vdd_pin vsupply#branch xdut.xcore.vctrl xdut.xcore.ph1
save xdut.por_n xdut.clk
save xdut.en_s2 xdut.en_s1 xdut.en_nm xdut.en_sx xdut.en_nx xdut.x2_vdd xdut.x2_vss xdut.x2_nm xdut.x1_vdd xdut.x1_vss xdut.x1_nm xdut.xl_vdd xdut.xl_vss xdut.xl_nm xdut.xm_vdd xdut.xm_vss xdut.byp xdut.mode xdut.wneg_nx xdut.wpos_nx xdut.hn_vout xdut.hp_vout xdut.hn_out1 xdut.hp_out1 xdut.hn_nm xdut.hp_nm xdut.hn_x2 xdut.hp_x2 xdut.hn_x1 xdut.hp_x1 xdut.hn_xl xdut.hp_xl ratio_err xdut.tap0 xdut.tap1
* a flop at the slow corner loaded a clock late with the default 10 ns maximum step
tran 2n $&stop_time
wrdata waves.txt v(vout) v(xdut.xcore.vctrl) v(xdut.en_s2) v(xdut.xcore.ph1)
* power-on reset and clock, for the count of clocks up to the enable
wrdata enable.txt v(vdd_pin) v(xdut.por_n) v(xdut.clk) v(xdut.en_s2)

* whole periods of PH1 from the first rising edge a settling time after the enable to the last one of the run
meas tran enable_time when v(xdut.en_s2)=$&half_vdd rise=1
let window_from = enable_time + $&settle
meas tran window_start when v(xdut.xcore.ph1)=$&half_vdd rise=1 td=$&window_from
meas tran head_stop when v(xdut.xcore.ph1)=$&half_vdd rise=3 td=$&window_from
meas tran window_stop when v(xdut.xcore.ph1)=$&half_vdd rise=last
let period = (head_stop - window_start)/2
let periods = floor((window_stop - window_start)/period + 0.5)
let tail_from = window_stop - 2.5*period
meas tran tail_start when v(xdut.xcore.ph1)=$&half_vdd rise=1 td=$&tail_from
meas tran mean_vout avg v(vout) from=$&window_start to=$&window_stop
let lowest_vout = -1
let highest_vout = -1
meas tran lowest_vout min v(vout) from=$&window_start to=$&window_stop
meas tran highest_vout max v(vout) from=$&window_start to=$&window_stop
if lowest_vout < 0 or highest_vout < 0
  echo "efficiency: no minimum or maximum of vout"
  quit 1
end
let output_power = v(vout)*250u*(1 + tanh(20*(v(xdut.en_s2) - $&half_vdd)))
let input_power = -v(vdd_pin)*i(vsupply)
meas tran mean_output_power avg output_power from=$&window_start to=$&window_stop
meas tran mean_input_power avg input_power from=$&window_start to=$&window_stop
meas tran head_vout avg v(vout) from=$&window_start to=$&head_stop
meas tran tail_vout avg v(vout) from=$&tail_start to=$&window_stop
meas tran head_vctrl avg v(xdut.xcore.vctrl) from=$&window_start to=$&head_stop
meas tran tail_vctrl avg v(xdut.xcore.vctrl) from=$&tail_start to=$&window_stop
let eff_pct = 100*mean_output_power/mean_input_power
let vout_eff_mv = 1000*mean_vout
let vout_drift_mv = 1000*(tail_vout - head_vout)
let vctrl_drift_mv = 1000*(tail_vctrl - head_vctrl)
let vctrl_mv = 1000*tail_vctrl
let freq_mhz = 1e-6*periods/(window_stop - window_start)
let periods_read = periods
echo "eff_pct = $&eff_pct"
echo "vout_eff_mv = $&vout_eff_mv"
echo "vout_drift_mv = $&vout_drift_mv"
let vout_min_mv = 1000*lowest_vout
let vout_max_mv = 1000*highest_vout
echo "vout_min_mv = $&vout_min_mv"
echo "vout_max_mv = $&vout_max_mv"
echo "vctrl_drift_mv = $&vctrl_drift_mv"
echo "vctrl_mv = $&vctrl_mv"
let enable_us = 1e6*enable_time
echo "freq_mhz = $&freq_mhz"
echo "enable_us = $&enable_us"
echo "periods_read = $&periods_read"
let level_time = stop_time - 5n
meas tran vdd_level find v(vdd_pin) at=$&level_time
meas tran level_en_s2 find v(xdut.en_s2) at=$&level_time
meas tran level_en_s1 find v(xdut.en_s1) at=$&level_time
meas tran level_en_nm find v(xdut.en_nm) at=$&level_time
meas tran level_en_sx find v(xdut.en_sx) at=$&level_time
meas tran level_en_nx find v(xdut.en_nx) at=$&level_time
meas tran level_x2_vdd find v(xdut.x2_vdd) at=$&level_time
meas tran level_x2_vss find v(xdut.x2_vss) at=$&level_time
meas tran level_x2_nm find v(xdut.x2_nm) at=$&level_time
meas tran level_x1_vdd find v(xdut.x1_vdd) at=$&level_time
meas tran level_x1_vss find v(xdut.x1_vss) at=$&level_time
meas tran level_x1_nm find v(xdut.x1_nm) at=$&level_time
meas tran level_xl_vdd find v(xdut.xl_vdd) at=$&level_time
meas tran level_xl_vss find v(xdut.xl_vss) at=$&level_time
meas tran level_xl_nm find v(xdut.xl_nm) at=$&level_time
meas tran level_xm_vdd find v(xdut.xm_vdd) at=$&level_time
meas tran level_xm_vss find v(xdut.xm_vss) at=$&level_time
meas tran level_byp find v(xdut.byp) at=$&level_time
meas tran level_mode find v(xdut.mode) at=$&level_time
meas tran level_wneg_nx find v(xdut.wneg_nx) at=$&level_time
meas tran level_wpos_nx find v(xdut.wpos_nx) at=$&level_time
meas tran level_hn_vout find v(xdut.hn_vout) at=$&level_time
meas tran level_hp_vout find v(xdut.hp_vout) at=$&level_time
meas tran level_hn_out1 find v(xdut.hn_out1) at=$&level_time
meas tran level_hp_out1 find v(xdut.hp_out1) at=$&level_time
meas tran level_hn_nm find v(xdut.hn_nm) at=$&level_time
meas tran level_hp_nm find v(xdut.hp_nm) at=$&level_time
meas tran level_hn_x2 find v(xdut.hn_x2) at=$&level_time
meas tran level_hp_x2 find v(xdut.hp_x2) at=$&level_time
meas tran level_hn_x1 find v(xdut.hn_x1) at=$&level_time
meas tran level_hp_x1 find v(xdut.hp_x1) at=$&level_time
meas tran level_hn_xl find v(xdut.hn_xl) at=$&level_time
meas tran level_hp_xl find v(xdut.hp_xl) at=$&level_time
meas tran level_ratio_err find v(ratio_err) at=$&level_time
meas tran level_tap0 find v(xdut.tap0) at=$&level_time
meas tran level_tap1 find v(xdut.tap1) at=$&level_time

* logic output levels at the end of the run, for the unknown count
echo "vdd = $&vdd_level" > logic_levels.txt
echo "en_s2 = $&level_en_s2" >> logic_levels.txt
echo "en_s1 = $&level_en_s1" >> logic_levels.txt
echo "en_nm = $&level_en_nm" >> logic_levels.txt
echo "en_sx = $&level_en_sx" >> logic_levels.txt
echo "en_nx = $&level_en_nx" >> logic_levels.txt
echo "x2_vdd = $&level_x2_vdd" >> logic_levels.txt
echo "x2_vss = $&level_x2_vss" >> logic_levels.txt
echo "x2_nm = $&level_x2_nm" >> logic_levels.txt
echo "x1_vdd = $&level_x1_vdd" >> logic_levels.txt
echo "x1_vss = $&level_x1_vss" >> logic_levels.txt
echo "x1_nm = $&level_x1_nm" >> logic_levels.txt
echo "xl_vdd = $&level_xl_vdd" >> logic_levels.txt
echo "xl_vss = $&level_xl_vss" >> logic_levels.txt
echo "xl_nm = $&level_xl_nm" >> logic_levels.txt
echo "xm_vdd = $&level_xm_vdd" >> logic_levels.txt
echo "xm_vss = $&level_xm_vss" >> logic_levels.txt
echo "byp = $&level_byp" >> logic_levels.txt
echo "mode = $&level_mode" >> logic_levels.txt
echo "wneg_nx = $&level_wneg_nx" >> logic_levels.txt
echo "wpos_nx = $&level_wpos_nx" >> logic_levels.txt
echo "hn_vout = $&level_hn_vout" >> logic_levels.txt
echo "hp_vout = $&level_hp_vout" >> logic_levels.txt
echo "hn_out1 = $&level_hn_out1" >> logic_levels.txt
echo "hp_out1 = $&level_hp_out1" >> logic_levels.txt
echo "hn_nm = $&level_hn_nm" >> logic_levels.txt
echo "hp_nm = $&level_hp_nm" >> logic_levels.txt
echo "hn_x2 = $&level_hn_x2" >> logic_levels.txt
echo "hp_x2 = $&level_hp_x2" >> logic_levels.txt
echo "hn_x1 = $&level_hn_x1" >> logic_levels.txt
echo "hp_x1 = $&level_hp_x1" >> logic_levels.txt
echo "hn_xl = $&level_hn_xl" >> logic_levels.txt
echo "hp_xl = $&level_hp_xl" >> logic_levels.txt
echo "ratio_err = $&level_ratio_err" >> logic_levels.txt
echo "tap0 = $&level_tap0" >> logic_levels.txt
echo "tap1 = $&level_tap1" >> logic_levels.txt
* code on the pins, for the comparison with the decoding
echo "$&p $&q" > logic_code.txt
rusage totcputime
.endc
.end
