wensley-rail start-up from a supply ramp into 4 kOhm and 2 nF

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
.include cells/wr_top.spice

* ratio by supply, 2/3 below 1.78 V
.param p = {vdd < 1.78 ? 2 : 3}
.param q = {vdd < 1.78 ? 3 : 5}
.param ramp = 10u
.param tstop = 24u
.csparam tstop = {tstop}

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

* ratio pins follow the supply through 10 kOhm
BR5 rs5 0 v = {floor(p/4)} * v(vdd_pin)
BR4 rs4 0 v = {floor(p/2) - 2*floor(p/4)} * v(vdd_pin)
BR3 rs3 0 v = {p - 2*floor(p/2)} * v(vdd_pin)
BR2 rs2 0 v = {floor(q/4)} * v(vdd_pin)
BR1 rs1 0 v = {floor(q/2) - 2*floor(q/4)} * v(vdd_pin)
BR0 rs0 0 v = {q - 2*floor(q/2)} * v(vdd_pin)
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

.control
set num_threads=1
save vout vdd_pin xdut.vctrl xdut.clk xdut.boost
tran 2n $&tstop
let window_end = $&tstop
let window_start = window_end - 2u
meas tran vout_final avg v(vout) from=$&window_start to=$&window_end
let vout_mv = 1000*vout_final
echo "vout_mv = $&vout_mv"
rusage totcputime
.endc
.end
