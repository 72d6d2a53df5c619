wensley-rail error amplifier loop gain in its pi network, loaded by the vco

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_vco.spice
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_droop_cmp.spice
.include cells/wr_over_cmp.spice
.include cells/wr_clk_mux.spice
.include cells/wr_test_mux.spice
.include cells/wr_test_div.spice
.include cells/wr_error_amp.spice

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
RTAP0 tap0 0 10k
RTAP1 tap1 0 10k
ROUT1 out1 0 10k
RNM nm 0 10k

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XNET vout vtap vtaph assist vctrl sum 0 wr_error_amp_network
XAMP vref sum loop_y ib_ea vdd 0 wr_opamp
XCMP vtap vref assist boost ib_cmp vdd 0 wr_droop_cmp
XOVR vtaph vref assist vctrl ib_ovr vdd 0 wr_over_cmp
XVCO vctrl boost ib_vco clk_vco vdd 0 wr_vco
XMUX clk_vco clk_test test_en clk vdd 0 wr_clk_mux
XTMUX vout out1 nm vctrl tap0 tap1 test_en test_node vdd 0 wr_test_mux
XTDIV test_node test_div test_en vdd 0 wr_test_div

* test buffer bias input, switched off
XLBUF ib_buf test_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
CWVCTRL vctrl 0 20f
CWCLK clk 0 50f

* amplifier output opened for double injection
* loop_y is the amplifier side, vctrl carries the network and the vco
VSENSE loop_y loop_node 0
VINJECT vctrl loop_node dc 0 ac 1
IINJECT 0 loop_node dc 0 ac 0

.control
set num_threads=1
save force vout vctrl loop_y vsense#branch vinject#branch

* vctrl where the vco runs near 3 MHz and 30 MHz at typical
foreach vctrl_level 0.7 1.0

  * vout that brings vctrl to its level
  * every point of the ring's metastable operating point needs gmin stepping, so the sweeps are short
  alter VFORCE dc = 1.0
  alter @VINJECT[acmag] = 1
  alter @IINJECT[acmag] = 0
  dc VFORCE 0.9 1.1 5m
  let above = v(vctrl) gt $vctrl_level
  let points = length(above)
  let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
  if crossings ne 1
    echo "vctrl crossed $vctrl_level V $&crossings times between 0.9 and 1.1 V"
    print v(force) v(vctrl)
    quit 1
  end
  let coarse = 0
  meas dc coarse find v(force) when v(vctrl)=$vctrl_level cross=1
  set found = "$&coarse"

  * narrower sweeps, each window wider than the step before it
  foreach window 6m 750u 40u
    if $window = 6m
      set step = 500u
    end
    if $window = 750u
      set step = 25u
    end
    if $window = 40u
      set step = 1u
    end
    let low = $found - $window
    let high = $found + $window
    dc VFORCE $&low $&high $step
    let narrow = 0
    meas dc narrow find v(force) when v(vctrl)=$vctrl_level cross=1
    if abs(narrow - $found) > $window
      echo "no crossing within $window V of $found V"
      quit 1
    end
    set found = "$&narrow"
  end
  alter VFORCE dc = $found

  op
  let vctrl_op = v(vctrl)
  if abs(vctrl_op - $vctrl_level) > 50m
    echo "vctrl settled at $&vctrl_op V, away from $vctrl_level V"
    quit 1
  end
  set vctrl_op = "$&vctrl_op"

  ac dec 20 100 1g
  set voltage_plot = $curplot
  let tv = -v(loop_y)/v(vctrl)
  alter @VINJECT[acmag] = 0
  alter @IINJECT[acmag] = 1
  ac dec 20 100 1g

  * middlebrook: ti is the current into the node from the amplifier over the current into the load side
  let ti = -vsense#branch/vinject#branch
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let start_db = loop_db[0]
  let points = length(loop_db)
  let above = loop_db gt 0
  let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
  if start_db < 3 or crossings ne 1
    echo "loop gain $&start_db dB at 100 Hz, $&crossings unity crossings"
    quit 1
  end
  let f_unity = 0
  meas ac f_unity when loop_db=0 fall=1
  let phase = 0
  meas ac phase find loop_deg at=f_unity
  let pm_deg = 180 + phase
  echo "vctrl $vctrl_op V: loop gain $&start_db dB at 100 Hz, unity at $&f_unity Hz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
