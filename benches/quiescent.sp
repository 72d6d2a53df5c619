wensley-rail no-load supply current, closed loop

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

.param p = 3
.param q = 5
.csparam p = {p}
.csparam q = {q}
.param vout_start = 1.0
.param vctrl_start = 0.5
.param settle = 10u
.param window = 20u
.csparam settle = {settle}
.csparam window = {window}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n

* no load beyond the decoupling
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
save vout vsupply#branch
let stop_time = $&settle + $&window
tran 5n $&stop_time
let supply_current = -i(vsupply)
meas tran mean_supply_current avg supply_current from=$&settle to=$&stop_time
meas tran mean_vout avg v(vout) from=$&settle to=$&stop_time
let iq_ua = 1e6*mean_supply_current
let vout_idle_mv = 1000*mean_vout
echo "iq_ua = $&iq_ua"
echo "vout_idle_mv = $&vout_idle_mv"

* logic outputs for the unknown count
eprvcd xdut.xlogic.en_s2_d xdut.xlogic.en_s1_d xdut.xlogic.en_nm_d xdut.xlogic.en_sx_d xdut.xlogic.en_nx_d xdut.xlogic.x2_vdd_d xdut.xlogic.x2_vss_d xdut.xlogic.x2_nm_d xdut.xlogic.x1_vdd_d xdut.xlogic.x1_vss_d xdut.xlogic.x1_nm_d xdut.xlogic.xl_vdd_d xdut.xlogic.xl_vss_d xdut.xlogic.xl_nm_d xdut.xlogic.xm_vdd_d xdut.xlogic.xm_vss_d xdut.xlogic.byp_d xdut.xlogic.mode_d xdut.xlogic.wneg_nx_d xdut.xlogic.wpos_nx_d xdut.xlogic.hn_vout_d xdut.xlogic.hp_vout_d xdut.xlogic.hn_out1_d xdut.xlogic.hp_out1_d xdut.xlogic.hn_nm_d xdut.xlogic.hp_nm_d xdut.xlogic.hn_x2_d xdut.xlogic.hp_x2_d xdut.xlogic.hn_x1_d xdut.xlogic.hp_x1_d xdut.xlogic.hn_xl_d xdut.xlogic.hp_xl_d xdut.xlogic.ratio_err_d xdut.xlogic.tap0_d xdut.xlogic.tap1_d > logic.vcd
* code on the pins, for the comparison with the decoding
echo "$&p $&q" > logic_code.txt
rusage totcputime
.endc
.end
