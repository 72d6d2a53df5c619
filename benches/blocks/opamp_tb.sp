opamp_tb: op-amp at unity gain with the test pin load, loop gain, offset, input range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.csparam vdd={vdd}
.include ../../cells/wr_opamp.spice
.options num_threads=1

VDD vdd 0 {vdd}
VSUP vdd vdd_amp 0
IBIAS ibias 0 0.5u
VIN in_src 0 dc 0.5
RIN in_src inp 1k
XAMP inp inn out ibias vdd_amp 0 wr_opamp
CLOAD out 0 10p
RLOAD out 0 1meg

* loop break at the inverting input
LBREAK out inn 1g
CINJ inn inject 1
VINJ inject 0 dc 0 ac 1

.control
save v(out) v(inn) v(inp) i(VSUP)
op
let follow_err = (v(out)-v(inp))*1e3
let supply_ua = i(VSUP)*1e6
echo "follow_error_mv = $&follow_err"
echo "amp_supply_ua = $&supply_ua"
foreach level 0.2 0.5 0.675
  alter VIN dc = $level
  ac dec 40 1 100meg
  let gain = -v(out)/v(inn)
  let mag = db(gain)
  let phase = cph(gain)*180/pi
  meas ac f_unity when mag=0 fall=1
  meas ac ph_unity find phase at=f_unity
  meas ac dc_gain find mag at=1
  let pm = 180+ph_unity
  echo "input $level: dc_gain_db = $&dc_gain f_unity = $&f_unity pm = $&pm"
end
alter VIN dc = 0.5
dc VIN 0 1 0.01
let err = (v(out)-v(inp))*1e3
print err[20] err[50] err[60] err[70] err[75] err[80] err[90]
.endc
.end
