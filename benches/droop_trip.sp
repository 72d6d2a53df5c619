wensley-rail droop comparator trip point referred to VOUT

.include cells/wr_error_amp.spice

.param ramp_start = 6u
.param ramp_stop = 26u
.csparam ramp_start = {ramp_start}
.csparam ramp_stop = {ramp_stop}
.csparam half_vdd = {vdd/2}
.csparam stop_level = {0.9*vdd}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd_pin 0.2
VGND vss 0 0

* bench reference
VREF ref_source 0 0.5
RREF ref_source vref 10k
CREF vref 0 1p

* VOUT falls from 1.0 V to 0.9 V at 5 mV/us, slow against the 100 ns comparator
VOUTSRC vout_src 0 pwl(0 1.0 {ramp_start} 1.0 {ramp_stop} 0.9)
ROUT vout_src vout 100
COUT vout vss 2n

* error amplifier, comparator and the VCO they drive, from their own bias
XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd_pin vss wr_bias
XEA vout vref vtap vtaph assist vctrl ib_ea vdd_pin vss wr_error_amp
XCMP vtap vref assist boost ib_cmp vdd_pin vss wr_droop_cmp
XOVR vtaph vref assist vctrl ib_ovr vdd_pin vss wr_over_cmp
XVCO vctrl boost ib_vco clk_vco vdd_pin vss wr_vco
XMUX clk_vco clk_test test_en clk vdd_pin vss wr_clk_mux
RTEST test_en vss 10k
RCLKTEST clk_test vss 10k
CWCLK clk vss 50f

* the test buffer bias output carries its mirror load
XMBUF ib_buf ib_buf vdd_pin vdd_pin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vout boost
* the run ends once the comparator has tripped on the ramp
stop when v(boost) > $&stop_level when time > $&ramp_start
tran 5n $&ramp_stop
let trip_v = -1
meas tran trip_v find v(vout) when v(boost)=$&half_vdd rise=1 from=$&ramp_start
if trip_v < 0
  echo "droop_trip: the comparator did not trip on the ramp"
  quit 1
end
let trip_mv = 1000*trip_v
echo "trip_mv = $&trip_mv"
rusage totcputime
.endc
.end
