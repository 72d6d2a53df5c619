bias_tb: bias currents, supply range and start-up from fast and slow ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_bias.spice
.options num_threads=1

* supply steps up in 10 us, holds, and the copy ramps in 1 ms
VFAST fast_source 0 pwl(0 0 10u {vdd})
VSLOW slow_source 0 pwl(0 0 1m {vdd})
RFAST fast_source fast 0.2
RSLOW slow_source slow 0.2
XFAST ea_f cmp_f buf_f vco_f ovr_f fast 0 wr_bias
XSLOW ea_s cmp_s buf_s vco_s ovr_s slow 0 wr_bias

* user diode loads
VMF fast fast_m 0
XLF1 ea_f ea_f fast_m fast_m sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 cmp_f cmp_f fast fast sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF3 buf_f buf_f fast fast sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF4 vco_f vco_f fast fast sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMS slow slow_m 0
XLS1 ea_s ea_s slow_m slow_m sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2 cmp_s cmp_s slow slow sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS3 buf_s buf_s slow slow sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS4 vco_s vco_s slow slow sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(VMF) i(VMS) i(VFAST) i(VSLOW) v(xfast.ngate) v(xfast.kick)
tran 20n 1.01m 0 1u uic
meas tran ifast_20 find i(VMF) at=20u
meas tran ifast_end find i(VMF) at=1.0m
meas tran islow_10 find i(VMS) at=1.01m
meas tran supply_f find i(VFAST) at=1.0m
meas tran kick_end find v(xfast.kick) at=1.0m
let ea_ua = ifast_end*1e6
let start_fast = ifast_20/ifast_end
let start_slow = islow_10/ifast_end
let supply_ua = -supply_f*1e6
echo "ib_ea_ua = $&ea_ua"
echo "start_fast_ratio = $&start_fast"
echo "start_slow_ratio = $&start_slow"
echo "bias_supply_ua = $&supply_ua"
echo "kick_end_v = $&kick_end"
.endc
.end
