vco_tb: ring oscillator frequency against VCTRL and BOOST, floor, ceiling and supply near 10 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_bias.spice
.include ../../cells/wr_vco.spice
.include ../../cells/wr_clk_mux.spice
.options num_threads=1

VDD vdd 0 {vdd}
VVCO vdd_vco 0 {vdd}
VCTRL vctrl_source 0 0
RCTRL vctrl_source vctrl 1k
VBOOST boost_source 0 0
RBOOST boost_source boost 1k

* the bias generator sets both the floor and the ceiling
XBIAS ib_ea ib_cmp ib_buf ib ib_ovr vdd 0 wr_bias
XLEA ib_ea ib_ea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBUF ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

XVCO vctrl boost ib clk_vco vdd_vco 0 wr_vco
XMUX clk_vco 0 0 clk vdd 0 wr_clk_mux
* register clocks and wire
CREG clk 0 100f

.control
save v(clk_vco) i(VVCO)
set failed = 0
let previous = 0

* sweep of vctrl
* the window holds three periods at the slowest expected frequency of each point
foreach vc 0 0.4 0.6 0.8 1.0 1.2 1.5 $&vdd
  alter VCTRL dc = $vc
  if $vc < 0.5
    tran 20n 120u
  else
    if $vc < 0.7
      tran 5n 30u
    else
      tran 0.5n 2u
    end
  end
  let half = $&vdd/2
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(clk_vco)=$&half rise=2
  meas tran edge_b when v(clk_vco)=$&half rise=3
  let mv = $vc*1000
  set mv = "$&mv"
  if edge_a < 0 or edge_b <= edge_a
    echo "vco at vctrl $mv mV did not oscillate in the window"
    set failed = 1
  else
    let freq = 1/(edge_b - edge_a)/1e6
    echo "vco_freq_vctrl_{$mv}mv_mhz = $&freq"
    if $vc = 0
      let floor_khz = 1000*freq
      echo "vco_floor_khz = $&floor_khz"
    end
    * flat above the ceiling, so only a real fall counts
    if freq < 0.98*previous
      echo "vco frequency falls at vctrl $mv mV"
      set failed = 1
    end
    let previous = freq
  end
end

* boost alone, then with vctrl at the rail
foreach vc 0 $&vdd
  alter VCTRL dc = $vc
  alter VBOOST dc = $&vdd
  tran 0.5n 2u
  let half = $&vdd/2
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(clk_vco)=$&half rise=2
  meas tran edge_b when v(clk_vco)=$&half rise=3
  if edge_a < 0 or edge_b <= edge_a
    echo "vco with boost did not oscillate"
    set failed = 1
  else
    let freq = 1/(edge_b - edge_a)/1e6
    if $vc = 0
      echo "vco_freq_boost_mhz = $&freq"
    else
      echo "vco_freq_max_mhz = $&freq"
    end
  end
end
alter VBOOST dc = 0

* bisection for 10 MHz, six steps between 0.4 and 1.4 V
set low = 0.4
set high = 1.4
repeat 6
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter VCTRL dc = $middle
  tran 1n 3u
  let half = $&vdd/2
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(clk_vco)=$&half rise=3
  meas tran edge_b when v(clk_vco)=$&half rise=5
  let freq = 0
  if edge_a > 0 and edge_b > edge_a
    let freq = 2/(edge_b - edge_a)
  end
  if freq < 10e6
    set low = $middle
  else
    set high = $middle
  end
end
if freq = 0
  echo "vco did not reach 10 MHz"
  set failed = 1
else
  let supply = -1
  meas tran supply avg i(VVCO) from=edge_a to=edge_b
  let supply_ua = -supply*1e6
  let power_uw = supply_ua*$&vdd
  let freq_mhz = freq/1e6
  echo "vco_freq_near_10mhz_mhz = $&freq_mhz"
  echo "vco_vctrl_near_10mhz_v = $middle"
  echo "vco_supply_near_10mhz_ua = $&supply_ua"
  echo "vco_power_near_10mhz_uw = $&power_uw"
end

if $failed = 1
  echo "vco_tb failed"
  quit 1
end
.endc
.end
