wensley-rail test mode ratio, open loop at 10 MHz, settled from above and from below

.include cells/wr_power_array.spice
.include cells/wr_error_amp.spice
.include cells/wr_test_buf.spice
.include cells/wr_core.spice
.include build/rtl/wr_decoder_cosim.spice
.include cells/wr_top.spice

.param target = {p/q*vdd}
.param vout_start = {target + 0.04}
.param vctrl_start = 0.9

* start near the operating point
.include benches/include/initial_state.spice

* With slow devices 6/7 and 2/7 settle with a time constant near 1 us, and after 3.5 us their two
* settled errors still differed by 3.7 and 2.1 mV, so the codes that use NX run 5 us phases at the slow
* corner and 3.5 us elsewhere. The codes that leave NX idle agree from both sides within 0.4 mV
* with 3.5 us phases at the slow corner and 2.5 us elsewhere.
.include benches/include/process_shift.spice
.param pulse_time = {nx_used ? (process_shift > 0.5 ? 5e-6 : 3.5e-6) : (process_shift > 0.5 ? 3.5e-6 : 2.5e-6)}
.param stop_time = {2*pulse_time}
.param window = 1u
.csparam pulse_time = {pulse_time}
.csparam stop_time = {stop_time}
.csparam window = {window}
.csparam p = {p}
.csparam q = {q}

* supply through the package
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 0.2
LSUPPLY vdd vdd_pin 1n
CDECOUPLE vdd_pin 0 10n
VGND vss 0 0

VREF ref_source 0 0.5
RREF ref_source vref 10k

* ratio pins through 10 kOhm
VR5 rs5 0 {floor(p/4)*vdd}
VR4 rs4 0 {(floor(p/2) - 2*floor(p/4))*vdd}
VR3 rs3 0 {(p - 2*floor(p/2))*vdd}
VR2 rs2 0 {floor(q/4)*vdd}
VR1 rs1 0 {(floor(q/2) - 2*floor(q/4))*vdd}
VR0 rs0 0 {(q - 2*floor(q/2))*vdd}
RR5 rs5 ratio5 10k
RR4 rs4 ratio4 10k
RR3 rs3 ratio3 10k
RR2 rs2 ratio2 10k
RR1 rs1 ratio1 10k
RR0 rs0 ratio0 10k

* test mode, 10 MHz bench clock with 1 ns edges through 100 Ohm
VTEST test_src 0 {vdd}
RTEST test_src test_en 10k
VRESET reset_src 0 {vdd}
RRESET reset_src rst_n 10k
VCLK clk_src 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
RCLK clk_src clk_test 100

* 2 uA, and a 100 pC pulse that takes VOUT about 40 mV below the target
ILOAD vout vss 2u
IPULL vout vss pulse(0 1m {pulse_time} 10n 10n 90n 1)
CLOAD vout vss 2n
CTEST test_out vss 10p
RTESTLOAD test_out vss 1meg

XDUT vdd_pin vss vout vref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ test_en rst_n clk_test test_out ratio_err wr_top

.control
set num_threads=1
* the logic's bridges are xspice devices, for which ngspice cuts trtol to 1 over the whole circuit;
* 15 took a third less CPU than 7 at the slow corner and moved the settled errors by 0.02 mV
set xtrtol=15
save vout vdd_pin xdut.xcore.nx xdut.xcore.vneg xdut.xcore.vpos
* a 10 ns step ceiling instead of 2 ns took a fifth less CPU at typical and moved the settled errors by 0.1 mV
tran 2n $&stop_time 0 10n

* settled windows before the pulse and at the end
let above_start = $&pulse_time - $&window
let below_start = $&stop_time - $&window
meas tran vout_above avg v(vout) from=$&above_start to=$&pulse_time
meas tran supply_above avg v(vdd_pin) from=$&above_start to=$&pulse_time
meas tran vout_below avg v(vout) from=$&below_start to=$&stop_time
meas tran supply_below avg v(vdd_pin) from=$&below_start to=$&stop_time
let pulse_end = $&pulse_time + 200n
meas tran vout_lowest min v(vout) from=$&pulse_time to=$&pulse_end
meas tran nx_mean avg v(xdut.xcore.nx) from=$&below_start to=$&stop_time
meas tran vneg_mean avg v(xdut.xcore.vneg) from=$&below_start to=$&stop_time
meas tran vpos_mean avg v(xdut.xcore.vpos) from=$&below_start to=$&stop_time

let above_mv = 1000*(vout_above - $&p/$&q*supply_above)
let below_mv = 1000*(vout_below - $&p/$&q*supply_below)
let dip_mv = 1000*(vout_lowest - $&p/$&q*supply_above)
let nx_mv = 1000*nx_mean
let vneg_mv = 1000*vneg_mean
let vpos_mv = 1000*vpos_mean
echo "above_mv = $&above_mv" > ratio_errors.txt
echo "below_mv = $&below_mv" >> ratio_errors.txt
echo "above_mv = $&above_mv"
echo "below_mv = $&below_mv"
echo "dip_mv = $&dip_mv"
echo "nx_mv = $&nx_mv"
echo "vneg_mv = $&vneg_mv"
echo "vpos_mv = $&vpos_mv"

* logic outputs for the unknown count
eprvcd xdut.xlogic.en_s2_d xdut.xlogic.en_s1_d xdut.xlogic.en_nm_d xdut.xlogic.en_sx_d xdut.xlogic.en_nx_d xdut.xlogic.x2_vdd_d xdut.xlogic.x2_vss_d xdut.xlogic.x2_nm_d xdut.xlogic.x1_vdd_d xdut.xlogic.x1_vss_d xdut.xlogic.x1_nm_d xdut.xlogic.xl_vdd_d xdut.xlogic.xl_vss_d xdut.xlogic.xl_nm_d xdut.xlogic.xm_vdd_d xdut.xlogic.xm_vss_d xdut.xlogic.byp_d xdut.xlogic.mode_d xdut.xlogic.wneg_nx_d xdut.xlogic.wpos_nx_d xdut.xlogic.hn_vout_d xdut.xlogic.hp_vout_d xdut.xlogic.hn_out1_d xdut.xlogic.hp_out1_d xdut.xlogic.hn_nm_d xdut.xlogic.hp_nm_d xdut.xlogic.hn_x2_d xdut.xlogic.hp_x2_d xdut.xlogic.hn_x1_d xdut.xlogic.hp_x1_d xdut.xlogic.hn_xl_d xdut.xlogic.hp_xl_d xdut.xlogic.ratio_err_d xdut.xlogic.tap0_d xdut.xlogic.tap1_d > logic.vcd
* code on the pins, for the comparison with the decoding
echo "$&p $&q" > logic_code.txt
rusage totcputime
.endc
.end
