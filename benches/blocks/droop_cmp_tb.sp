wr_droop_cmp block bench: trip point, delay and assist current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_bias.spice
.include ../../cells/wr_opamp.spice
.include ../../cells/wr_error_amp.spice
.include ../../cells/wr_droop_cmp.spice
.options num_threads=1

Vsupply vdd 0 {vdd}
Vddb vdd vdd_bias 0
Vdde vdd vdd_ea 0
Vddc vdd vdd_cmp 0

Xbias ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd_bias 0 wr_bias
Vbuf vdd ib_buf 0.7
Vvco vdd ib_vco 0.7

* vout: droop at 0.225 V/us, release, then a slow ramp down and up
Vvout vout_src 0 pwl(0 1.0 5u 1.0 5.333u 0.925 8u 0.925 8.1u 1.0 10u 1.0 70u 0.94 130u 1.0)
Rvout vout_src vout 200
Cvout vout 0 2n
Vref ref_src 0 0.5
Rref ref_src vref 10k

Xea vout vref vtap vtaph assist_ea vctrl ib_ea vdd_ea 0 wr_error_amp
Vassist assist_cmp assist_ea 0
Xcmp vtap vref assist_cmp boost ib_cmp vdd_cmp 0 wr_droop_cmp

* vco boost input and wire
XMload 0 boost 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire boost 0 20f

.ic v(vctrl)=0.5 v(xea.sum)=0.5 v(assist_ea)=0.5

.save v(vdd) v(vtap) v(xea.sum) v(assist_ea) v(vout) v(boost) v(vctrl) i(vassist) i(vddc) i(vdde) i(vddb)
.tran 10n 130u 0 20n

.control
run
let half = vecmax(v(vdd))/2
meas tran t_cross when v(vout)=0.957 fall=1
meas tran t_trip when v(boost)=half rise=1
meas tran t_release when v(boost)=half fall=1
meas tran v_trip_slow find v(vout) when v(boost)=half rise=2
meas tran v_release_slow find v(vout) when v(boost)=half fall=2
meas tran i_assist avg i(vassist) from=6u to=6.5u
meas tran vctrl_a find v(vctrl) at=6u
meas tran vctrl_b find v(vctrl) at=7u
meas tran i_cmp avg i(vddc) from=3u to=5u
meas tran i_ea avg i(vdde) from=3u to=5u
meas tran i_bias avg i(vddb) from=3u to=5u
if t_trip < 5u or t_release < 8u or v_trip_slow < 0.9 or v_release_slow < 0.9
  echo "error: a measurement failed"
  quit 1
end
let trip_mv = v_trip_slow*1000
let release_mv = v_release_slow*1000
let hysteresis_mv = (v_release_slow-v_trip_slow)*1000
let delay_ns = (t_trip-t_cross)*1e9
let release_delay_ns = (t_release-8u)*1e9
let assist_ua = -i_assist*1e6
let vctrl_slope = vctrl_b-vctrl_a
let idd_cmp_ua = -i_cmp*1e6
let idd_ea_ua = -i_ea*1e6
let idd_bias_ua = -i_bias*1e6
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_ns = $&delay_ns"
echo "release_delay_ns = $&release_delay_ns"
echo "assist_ua = $&assist_ua"
echo "vctrl_slope_v_per_us = $&vctrl_slope"
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_ea_ua = $&idd_ea_ua"
echo "idd_bias_ua = $&idd_bias_ua"
wrdata cmp_wave.txt v(vout) v(vtap) v(boost) v(vctrl) v(xea.sum) v(assist_ea) i(vassist)
.endc

.end
