wensley-rail set point, VOUT where the error amplifier balances

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_vco.spice
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_droop_cmp.spice
.include cells/wr_over_cmp.spice
.include cells/wr_clk_mux.spice
.include cells/wr_error_amp.spice
.include cells/wr_test_buf.spice

* vctrl where the vco runs near 10 MHz at typical
* the set point moves by under 0.5 mV from 0.7 to 0.8 V, but the anti-windup clamp conducts from about 0.9 V when fast and hot
.param vctrl_level = 0.8
.csparam vctrl_level = {vctrl_level}

* supply
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
CDECOUPLE vdd 0 10n

* bench reference
VREF ref_source 0 0.5
RREF ref_source vref 10k
CREF vref 0 1p

* vout forced through the converter's output resistance
VFORCE force 0 1.0
RFORCE force vout 100
CLOAD vout 0 2n

* test mode off
RTEST test_en 0 10k
RCLKTEST clk_test 0 10k
RTESTIN test_in 0 10k
CTEST test_out 0 10p
RTESTLOAD test_out 0 1meg

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XEA vout vref vtap vtaph assist vctrl ib_ea vdd 0 wr_error_amp
XCMP vtap vref assist boost ib_cmp vdd 0 wr_droop_cmp
XOVR vtaph vref assist vctrl ib_ovr vdd 0 wr_over_cmp
XVCO vctrl boost ib_vco clk_vco vdd 0 wr_vco
XMUX clk_vco clk_test test_en clk vdd 0 wr_clk_mux
XTBUF test_in test_out test_en ib_buf vdd 0 wr_test_buf

* wire load
CWVCTRL vctrl 0 20f
CWCLK clk 0 50f

.control
set num_threads=1
save force vout vctrl

* coarse sweep
* every point of the ring's metastable operating point needs gmin stepping, so the sweeps are short
dc VFORCE 0.9 1.1 5m
let above = v(vctrl) gt $&vctrl_level
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if crossings ne 1
  echo "vctrl crossed its level $&crossings times between 0.9 and 1.1 V"
  quit 1
end
let coarse = 0
meas dc coarse find v(force) when v(vctrl)=$&vctrl_level cross=1
set found = "$&coarse"

* narrower sweeps, each window wider than the step before it
foreach window 6m 750u
  if $window = 6m
    set step = 500u
  else
    set step = 25u
  end
  let low = $found - $window
  let high = $found + $window
  dc VFORCE $&low $&high $step
  let narrow = 0
  meas dc narrow find v(force) when v(vctrl)=$&vctrl_level cross=1
  if abs(narrow - $found) > $window
    echo "no crossing within $window V of $found V"
    quit 1
  end
  set found = "$&narrow"
end

* vout at the pin, from the last sweep
let vout_set = 0
meas dc vout_set find v(vout) when v(vctrl)=$&vctrl_level cross=1
if abs(vout_set - $found) > 1m
  echo "vout at the crossing is $&vout_set V, far from the source at $found V"
  quit 1
end
let vout_mv = 1000*vout_set
echo "vout_mv = $&vout_mv"
.endc
.end
