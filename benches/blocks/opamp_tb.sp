opamp_tb: test buffer follow error and input range with the test pin load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_opamp.spice
.include ../../cells/wr_bias.spice
.include ../../cells/wr_test_buf.spice
.options num_threads=1

VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
VSUP vdd vdd_amp 0
VEN en_source 0 {vdd}
REN en_source en 10k
VIN in_source 0 dc 0.5
RIN in_source inp 10k
XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XBUF inp out en ib_buf vdd_amp 0 wr_test_buf
CLOAD out 0 10p
RLOAD out 0 1meg

* bias inputs of the other blocks
XLEA ib_ea ib_ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVCO ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(out) v(inp) i(VSUP)
op
let follow_err = (v(out)-v(inp))*1e3
let supply_ua = i(VSUP)*1e6
echo "follow_error_mv = $&follow_err"
echo "amp_supply_ua = $&supply_ua"
dc VIN 0 1 0.01
let err = (v(out)-v(inp))*1e3
print err[5] err[9] err[20] err[50] err[60] err[68] err[75] err[80] err[90]
.endc
.end
