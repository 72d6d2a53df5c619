wensley-rail power unit alone as a 2:1 stage at 125 uA

.include cells/wr_power_unit.spice
.include cells/wr_power_unit_hv.spice
.include cells/wr_power_unit_sx.spice

* The efficiency runs clock the converter near 4.3 MHz at 500 uA at typical. This bench holds 4.3 MHz
* at every corner, so that the corners compare one operating point.
.param frequency = 4.3meg
.param period = {1/frequency}
.param dead = 3n
.param edge = 0.3n
.param width = {period/2 - dead - edge}
.param load_current = 125u
.param settle_periods = 16
.param window_periods = 32
.csparam period = {period}
.csparam settle_periods = {settle_periods}
.csparam window_periods = {window_periods}
.csparam stop_time = {(settle_periods + window_periods)*period + 2*dead}

* Each unit has a stage of its own, and hv powers one of them (0 main, 1 hv, 2 sx). The other stages'
* inputs, driver rails and wells stay at 0 V, so they draw nothing. The deck has no .if, because with
* one ngspice read the kit's parameters in file order and lost those defined after the models that
* use them.
.param hv = 0
.param main = {hv == 0 ? 1 : 0}
.param high = {hv == 1 ? 1 : 0}
.param sx = {hv == 2 ? 1 : 0}
.csparam hv_unit = {hv}

* start near the expected VOUT, from the output resistance that typical runs of this bench read;
* the hv and sx units' top switches have little drive at VOUT with their wells idle
.param output_resistance = {hv > 0 ? 1300 : 440}
.param vout_expected = {vdd/2 - load_current*output_resistance}

* input rails at VDD, as the S2 select gives X2, through 1 Ohm and local decoupling
VSUPPLYMAIN supply_main 0 {main*vdd}
RSUPPLYMAIN supply_main vin_main 1
CDECOUPLEMAIN vin_main 0 2.5n
VSUPPLYHV supply_hv 0 {high*vdd}
RSUPPLYHV supply_hv vin_hv 1
CDECOUPLEHV vin_hv 0 2.5n
VSUPPLYSX supply_sx 0 {sx*vdd}
RSUPPLYSX supply_sx vin_sx 1
CDECOUPLESX vin_sx 0 2.5n

* driver rails, and the wells of the hv and sx units in their idle state
VDDMAIN vdd_main 0 {main*vdd}
VDDHV vdd_hv 0 {high*vdd}
VNEG vneg 0 0
VPOS vpos 0 {high*vdd}
VDDSX vdd_sx 0 {sx*vdd}
VNEGSX vneg_sx 0 0
VPOSSX vpos_sx 0 {sx*vdd}

* output loads of one unit, a quarter of 2 nF and a kit nmos mirror that sinks a quarter of 500 uA
XCLOADMAIN vout_main 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
VLOADMAIN vout_main sink_main 0
XSINKMAIN sink_main reference_main 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
XREFERENCEMAIN reference_main reference_main 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
IREFERENCEMAIN 0 reference_main {main*load_current}
XCLOADHV vout_hv 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
VLOADHV vout_hv sink_hv 0
XSINKHV sink_hv reference_hv 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
XREFERENCEHV reference_hv reference_hv 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
IREFERENCEHV 0 reference_hv {high*load_current}
XCLOADSX vout_sx 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
VLOADSX vout_sx sink_sx 0
XSINKSX sink_sx reference_sx 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
XREFERENCESX reference_sx reference_sx 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
IREFERENCESX 0 reference_sx {sx*load_current}

* two non-overlapping phases into the driver inputs of both units through 1 kOhm
* The hv unit's top plate inputs live in its VNEG to VDD and VSS to VPOS domains, which with idle
* wells span VSS to VDD like the others.
VGT1N gt1n_source 0 pulse({vdd} 0 {dead} {edge} {edge} {width} {period})
VGT1P gt1p_source 0 pulse(0 {vdd} {dead} {edge} {edge} {width} {period})
VGB1N gb1n_source 0 pulse({vdd} 0 {dead} {edge} {edge} {width} {period})
VGB1P gb1p_source 0 pulse(0 {vdd} {dead} {edge} {edge} {width} {period})
VGT2N gt2n_source 0 pulse({vdd} 0 {period/2 + dead} {edge} {edge} {width} {period})
VGT2P gt2p_source 0 pulse(0 {vdd} {period/2 + dead} {edge} {edge} {width} {period})
VGB2N gb2n_source 0 pulse({vdd} 0 {period/2 + dead} {edge} {edge} {width} {period})
VGB2P gb2p_source 0 pulse(0 {vdd} {period/2 + dead} {edge} {edge} {width} {period})
RGT1N gt1n_source gt1n 1k
RGT1P gt1p_source gt1p 1k
RGB1N gb1n_source gb1n 1k
RGB1P gb1p_source gb1p 1k
RGT2N gt2n_source gt2n 1k
RGT2P gt2p_source gt2p 1k
RGB2N gb2n_source gb2n 1k
RGB2P gb2p_source gb2p 1k
* the sx unit has resistors of its own, so that the other two units keep their gate edges
RGT1NSX gt1n_source gt1n_sx 1k
RGT1PSX gt1p_source gt1p_sx 1k
RGB1NSX gb1n_source gb1n_sx 1k
RGB1PSX gb1p_source gb1p_sx 1k
RGT2NSX gt2n_source gt2n_sx 1k
RGT2PSX gt2p_source gt2p_sx 1k
RGB2NSX gb2n_source gb2n_sx 1k
RGB2PSX gb2p_source gb2p_sx 1k

* T1 at the input, B1 and T2 at VOUT, B2 at VSS, as in S2
XMAIN vin_main vout_main vout_main 0 gt1n gt1p gb1n gb1p gt2n gt2p gb2n gb2p vdd_main 0 wr_power_unit
XHV vin_hv vout_hv vout_hv 0 gt1n gt1p gb1n gb1p gt2n gt2p gb2n gb2p vdd_hv 0 vneg vpos wr_power_unit_hv
XSX vin_sx vout_sx vout_sx 0 gt1n_sx gt1p_sx gb1n_sx gb1p_sx gt2n_sx gt2p_sx gb2n_sx gb2p_sx vdd_sx 0 vneg_sx vpos_sx wr_power_unit_sx

* flying capacitors at their end of phase 2, with every switch open at the start
.ic v(vout_main)={main*vout_expected} v(xmain.top)={2*main*vout_expected} v(xmain.bot)={main*vout_expected}
.ic v(vout_hv)={high*vout_expected} v(xhv.top)={2*high*vout_expected} v(xhv.bot)={high*vout_expected}
.ic v(vout_sx)={sx*vout_expected} v(xsx.top)={2*sx*vout_expected} v(xsx.bot)={sx*vout_expected}

.control
set num_threads=1
save vout_main vout_hv vout_sx supply_main supply_hv supply_sx vdd_main vdd_hv vdd_sx vneg vpos vneg_sx vpos_sx
save vsupplymain#branch vsupplyhv#branch vsupplysx#branch vddmain#branch vddhv#branch vddsx#branch vneg#branch vpos#branch
save vnegsx#branch vpossx#branch vloadmain#branch vloadhv#branch vloadsx#branch
* a 2 ns step ceiling instead of 0.1 ns took a tenth of the CPU and moved the loss by 0.2 % at most
tran 0.1n $&stop_time 0 2n

* whole periods after settling, each from the dead time before phase 1
let window_start = $&settle_periods*$&period
let window_stop = window_start + $&window_periods*$&period
let head_stop = window_start + $&window_periods*$&period/4
let tail_start = window_stop - $&window_periods*$&period/4

* the stages that hv and sx leave unpowered add nothing to the sums
let input_power = -v(supply_main)*i(vsupplymain) - v(supply_hv)*i(vsupplyhv) - v(supply_sx)*i(vsupplysx)
let driver_power = -v(vdd_main)*i(vddmain) - v(vdd_hv)*i(vddhv) - v(vneg)*i(vneg) - v(vpos)*i(vpos)
let driver_power = driver_power - v(vdd_sx)*i(vddsx) - v(vneg_sx)*i(vnegsx) - v(vpos_sx)*i(vpossx)
let output_power = v(vout_main)*i(vloadmain) + v(vout_hv)*i(vloadhv) + v(vout_sx)*i(vloadsx)
let load = i(vloadmain) + i(vloadhv) + i(vloadsx)
let vout = v(vout_main)
if $&hv_unit = 1
  let vout = v(vout_hv)
end
if $&hv_unit = 2
  let vout = v(vout_sx)
end

* a failed measure keeps the value set here, which the check below refuses
let mean_input_power = -1
let mean_driver_power = -1
let mean_output_power = -1
let mean_load = -1
let mean_vout = -1
let head_vout = -1
let tail_vout = -1
meas tran mean_input_power avg input_power from=$&window_start to=$&window_stop
meas tran mean_driver_power avg driver_power from=$&window_start to=$&window_stop
meas tran mean_output_power avg output_power from=$&window_start to=$&window_stop
meas tran mean_load avg load from=$&window_start to=$&window_stop
meas tran mean_vout avg vout from=$&window_start to=$&window_stop
meas tran head_vout avg vout from=$&window_start to=$&head_stop
meas tran tail_vout avg vout from=$&tail_start to=$&window_stop
if mean_input_power <= 0 or mean_driver_power <= 0 or mean_output_power <= 0 or mean_load <= 0 or mean_vout <= 0 or head_vout <= 0 or tail_vout <= 0
  echo "unit_loss: a measure over the window found nothing"
  quit 1
end

let supplied = mean_input_power + mean_driver_power
let loss_uw = 1e6*(supplied - mean_output_power)
let eff_pct = 100*mean_output_power/supplied
let vout_mv = 1000*mean_vout
let vout_drift_mv = 1000*(tail_vout - head_vout)
let input_uw = 1e6*mean_input_power
let driver_uw = 1e6*mean_driver_power
let output_uw = 1e6*mean_output_power
let load_ua = 1e6*mean_load
echo "loss_uw = $&loss_uw"
echo "eff_pct = $&eff_pct"
echo "vout_mv = $&vout_mv"
echo "vout_drift_mv = $&vout_drift_mv"
echo "input_uw = $&input_uw"
echo "driver_uw = $&driver_uw"
echo "output_uw = $&output_uw"
echo "load_ua = $&load_ua"
rusage time
rusage space
.endc
.end
