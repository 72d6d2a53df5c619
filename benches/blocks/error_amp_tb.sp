error_amp_tb: divider taps, set point, loop gain in the pi network, assist slope
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_opamp.spice
.include ../../cells/wr_error_amp.spice
.options num_threads=1

VDD vdd 0 {vdd}
VSUP vdd vdd_amp 0
IBIAS ibias 0 0.5u
VREF ref_src 0 0.5
RREF ref_src vref 10k

* converter stand-in, dc only: vctrl up raises vout, settles vctrl at 0.6 V
EPLANT plant 0 vctrl 0 0.1
VPLANT plant_dc plant 0.94
LPLANT plant_dc vout 1g
CVOUT vout 0 1

XNET vout vtap assist vctrl sum 0 wr_error_amp_network
* loop break at the inverting input
LBREAK sum inn 1g
CINJ inn inject 1
VINJ inject 0 dc 0 ac 1
XAMP vref inn vctrl ibias vdd_amp 0 wr_opamp
* vco control gate
XVCO 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
save v(vout) v(vtap) v(xnet.half) v(vctrl) v(sum) v(inn) i(VSUP)
op
let set_mv = v(vout)*1e3
let tap_ratio = v(vtap)/v(vout)
let half_ratio = v(xnet.half)/v(vout)
let trip_mv = 0.5/tap_ratio*1e3
let supply_ua = i(VSUP)*1e6
echo "setpoint_mv = $&set_mv"
echo "vctrl_op_v = $&v(vctrl)"
echo "tap_ratio = $&tap_ratio"
echo "half_ratio = $&half_ratio"
echo "tap_at_vref_mv = $&trip_mv"
echo "ea_supply_ua = $&supply_ua"
ac dec 40 1 100meg
let gain = -v(sum)/v(inn)
let mag = db(gain)
let phase = cph(gain)*180/pi
meas ac f_unity when mag=0 fall=last
meas ac ph_unity find phase at=f_unity
let pm = 180+ph_unity
let f_khz = f_unity/1e3
echo "ea_pm_deg = $&pm"
echo "ea_unity_khz = $&f_khz"
.endc
.end
