wensley-rail test buffer loop gain at unity gain with the test pin load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_test_div.spice
.include cells/wr_test_buf.spice
.csparam vdd = {vdd}

* supply
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
CDECOUPLE vdd 0 10n

* selected node through the mux resistance
VNODE node 0 0.75
RNODE node test_node 5k

* test mode on
VTESTEN test_en_source 0 {vdd}
RTESTEN test_en_source test_en 10k

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XTDIV test_node test_div test_en vdd 0 wr_test_div
XBUF test_div loop_x test_out test_en ib_buf vdd 0 wr_test_buf_core

* bias inputs of the error amplifier, comparator and vco
XLEA ib_ea ib_ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVCO ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test pin load
CTEST test_out 0 10p
RTESTLOAD test_out 0 1meg

* feedback wire opened for double injection
* loop_y is the amplifier output side, loop_x the inverting input
VSENSE test_out loop_y 0
VINJECT loop_x loop_y dc 0 ac 1
IINJECT 0 loop_y dc 0 ac 0

.control
set num_threads=1
save test_out test_div loop_x loop_y vsense#branch vinject#branch

* node at the bottom, middle and top of the test range
foreach level 0.2 0.75 1.5
  alter VNODE dc = $level
  alter @VINJECT[acmag] = 1
  alter @IINJECT[acmag] = 0
  ac dec 20 10 1g
  set voltage_plot = $curplot
  let tv = -v(loop_y)/v(loop_x)
  alter @VINJECT[acmag] = 0
  alter @IINJECT[acmag] = 1
  ac dec 20 10 1g

  * middlebrook: ti is the current into the node from the output side over the current into the input
  let ti = -vsense#branch/vinject#branch
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  let points = length(loop_db)
  let above = loop_db gt 0
  let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
  if dc_db < 20 or crossings ne 1
    echo "loop gain at node $level V: $&dc_db dB at 10 Hz, $&crossings unity crossings"
    quit 1
  end
  let f_unity = 0
  meas ac f_unity when loop_db=0 fall=1
  let phase = 0
  meas ac phase find loop_deg at=f_unity
  let pm_deg = 180 + phase
  echo "node $level V: dc loop gain $&dc_db dB, unity at $&f_unity Hz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
