error_amp_tb: divider taps and amplifier current with VOUT forced at 1.0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_opamp.spice
.include ../../cells/wr_bias.spice
.include ../../cells/wr_vco.spice
.include ../../cells/wr_error_amp.spice
.options num_threads=1

VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
VSUP vdd vdd_amp 0
VREF ref_source 0 0.5
RREF ref_source vref 10k
VFORCE force 0 1.0
RFORCE force vout 100
RBOOST boost 0 10k

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XEA vout vref vtap vtaph assist vctrl ib_ea vdd_amp 0 wr_error_amp
XVCO vctrl boost ib_vco clk_vco vdd 0 wr_vco
XLCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBUF ib_buf 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the set point and loop gain are in the setpoint and ea_loop benches
.control
save v(vout) v(vtap) v(xea.xnet.half) i(VSUP)
op
let tap_ratio = v(vtap)/v(vout)
let half_ratio = v(xea.xnet.half)/v(vout)
let trip_mv = 0.5/tap_ratio*1e3
let supply_ua = i(VSUP)*1e6
echo "tap_ratio = $&tap_ratio"
echo "half_ratio = $&half_ratio"
echo "tap_at_vref_mv = $&trip_mv"
echo "ea_supply_ua = $&supply_ua"
.endc
.end
