nov_tb: non-overlap generator behind the clock mux, 10 MHz test clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param period=100n
.csparam vdd={vdd}
.include ../../cells/wr_clk_mux.spice
.include ../../cells/wr_nov.spice
.options num_threads=1

VDD vdd 0 {vdd}
VNOV vdd_nov 0 {vdd}
VTEST test_source 0 pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
RTEST test_source clk_test 1k
VEN test_en 0 {vdd}
XMUX 0 clk_test test_en clk vdd 0 wr_clk_mux
* register clocks and wire
CREG clk 0 100f
VPROBE clk clk_in 0
XNOV clk_in ph1 ph2 vdd_nov 0 wr_nov
* ten phase gate inputs and wire
CPH1 ph1 0 300f
CPH2 ph2 0 300f

.control
save v(clk) v(ph1) v(ph2) i(VNOV) i(VPROBE)
tran 10p 520n
let half = $&vdd/2
let low = 0.1*$&vdd
let high = 0.9*$&vdd
meas tran ph1_fall when v(ph1)=$&half fall=3
meas tran ph2_rise when v(ph2)=$&half rise=3
meas tran ph2_fall when v(ph2)=$&half fall=3
meas tran ph1_rise when v(ph1)=$&half rise=4
meas tran rise_start when v(ph1)=$&low rise=4
meas tran rise_end when v(ph1)=$&high rise=4
meas tran fall_start when v(ph1)=$&high fall=3
meas tran fall_end when v(ph1)=$&low fall=3
meas tran rise2_start when v(ph2)=$&low rise=3
meas tran rise2_end when v(ph2)=$&high rise=3
meas tran fall2_start when v(ph2)=$&high fall=3
meas tran fall2_end when v(ph2)=$&low fall=3
meas tran clk_r1 when v(clk)=$&half rise=2
meas tran clk_r2 when v(clk)=$&half rise=5
meas tran current avg i(VNOV) from=clk_r1 to=clk_r2
meas tran charge integ i(VPROBE) from=clk_r1-5n to=clk_r1+5n
let dead_12 = (ph2_rise - ph1_fall)*1e9
let dead_21 = (ph1_rise - ph2_fall)*1e9
let rise_1 = (rise_end - rise_start)*1e12
let fall_1 = (fall_end - fall_start)*1e12
let rise_2 = (rise2_end - rise2_start)*1e12
let fall_2 = (fall2_end - fall2_start)*1e12
let supply = -current*1e6
let clk_cap = -charge/$&vdd*1e15
echo "dead_time_ph1_to_ph2_ns = $&dead_12"
echo "dead_time_ph2_to_ph1_ns = $&dead_21"
echo "ph1_rise_ps = $&rise_1"
echo "ph1_fall_ps = $&fall_1"
echo "ph2_rise_ps = $&rise_2"
echo "ph2_fall_ps = $&fall_2"
echo "nov_supply_10mhz_ua = $&supply"
echo "clk_input_cap_ff = $&clk_cap"
.endc
.end
