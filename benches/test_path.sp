wensley-rail test path, TEST_OUT referred to the selected node before trim

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_test_mux.spice
.include cells/wr_test_div.spice
.include cells/wr_test_buf.spice

* nominal divider ratio, 9 of 20 units
.param ratio = 0.45
.csparam ratio = {ratio}
.csparam vdd = {vdd}

* supply
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
CDECOUPLE vdd 0 10n

* selectable nodes, held near their operating levels until selected
VNODE0 node0 0 1.0
VNODE1 node1 0 0.36
VNODE2 node2 0 0.8
VNODE3 node3 0 0.8
RNODE0 node0 vout 1k
RNODE1 node1 out1 1k
RNODE2 node2 nm 1k
RNODE3 node3 vctrl 1k

* logic pins through 10 kOhm
VTESTEN test_en_source 0 {vdd}
VTAP0 tap0_source 0 0
VTAP1 tap1_source 0 0
RTESTEN test_en_source test_en 10k
RTAP0 tap0_source tap0 10k
RTAP1 tap1_source tap1 10k

* test pin load
CTEST test_out 0 10p
RTESTLOAD test_out 0 1meg

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias
XTMUX vout out1 nm vctrl tap0 tap1 test_en test_node vdd 0 wr_test_mux
XTDIV test_node test_div test_en vdd 0 wr_test_div
XTBUF test_div test_out test_en ib_buf vdd 0 wr_test_buf

* bias inputs of the error amplifier, comparator and vco
XLEA ib_ea ib_ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVCO ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vout out1 nm vctrl test_out
set worst = -1

* every tap, selected node from 0.2 to 1.5 V
* err is TEST_OUT over the nominal ratio minus the node, positive when TEST_OUT reads high
foreach tap 0 1 2 3
  let tap0_level = 0
  let tap1_level = 0
  if $tap = 1 or $tap = 3
    let tap0_level = vdd
  end
  if $tap > 1
    let tap1_level = vdd
  end
  alter VTAP0 dc = $&tap0_level
  alter VTAP1 dc = $&tap1_level
  if $tap = 0
    dc VNODE0 0.2 1.5 10m
    let err = v(test_out)/$&ratio - v(vout)
  end
  if $tap = 1
    dc VNODE1 0.2 1.5 10m
    let err = v(test_out)/$&ratio - v(out1)
  end
  if $tap = 2
    dc VNODE2 0.2 1.5 10m
    let err = v(test_out)/$&ratio - v(nm)
  end
  if $tap = 3
    dc VNODE3 0.2 1.5 10m
    let err = v(test_out)/$&ratio - v(vctrl)
  end
  if length(err) ne 131
    echo "sweep of tap $tap stopped after $&length(err) points"
    quit 1
  end
  let tap_worst = 1000*vecmax(abs(err))
  let tap_low = 1000*vecmin(err)
  let tap_high = 1000*vecmax(err)
  echo "tap $tap: error from $&tap_low to $&tap_high mV"
  if tap_worst > $worst
    set worst = "$&tap_worst"
  end
end

if $worst < 0
  echo "no tap was measured"
  quit 1
end
echo "err_max_mv = $worst"
.endc
.end
