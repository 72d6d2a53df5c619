wensley-rail power-on reset, supply ramps of 1 us and 1 ms

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_por.spice
.csparam vdd = {vdd}

* supplies through the package
VFAST fast_source 0 pwl(0 0 1u {vdd})
RFAST fast_source fast_supply 10
VSLOW slow_source 0 pwl(0 0 1m {vdd})
RSLOW slow_source slow_supply 10
VGND vss 0 0

XFAST fast_supply vss fast_reset wr_por
XSLOW slow_supply vss slow_reset wr_por

* reset pins of the select registers and wire
.subckt reset_load RESET VDD VSS
XN1 VSS RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 VDD RESET VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 VSS RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 VDD RESET VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWIRE RESET VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends reset_load
XLOADF fast_reset fast_supply vss reset_load
XLOADS slow_reset slow_supply vss reset_load

.control
set num_threads=1
save fast_supply slow_supply fast_reset slow_reset xfast.below xslow.below i(VSLOW)
* both supplies start from zero
tran 10n 1.1m uic
set failed = 0
let half = $&vdd/2

* trip of the detector, then reset release as the logic reads it
* reset must still be low at the trip and rise after it
let fast_gap = v(xfast.below) - 0.5*v(fast_supply)
let fast_trip = -1
let fast_release = -1
let fast_held = 1
let fast_trip_v = -1
meas tran fast_trip when fast_gap=0 fall=1
meas tran fast_release when v(fast_reset)=$&half rise=1
if fast_trip > 0
  meas tran fast_held find v(fast_reset) at=fast_trip
  meas tran fast_trip_v find v(fast_supply) at=fast_trip
end
if fast_trip <= 0 or fast_release <= fast_trip or fast_held > 0.1*$&vdd or fast_trip_v <= 0
  echo "por with the 1 us ramp: no trip, no release or an early release"
  set failed = 1
else
  let delay_us = 1e6*(fast_release - fast_trip)
  echo "por_release_v = $&fast_trip_v"
  echo "por_delay_us = $&delay_us"
end

let slow_gap = v(xslow.below) - 0.5*v(slow_supply)
let slow_trip = -1
let slow_release = -1
let slow_held = 1
let slow_trip_v = -1
meas tran slow_trip when slow_gap=0 fall=1
meas tran slow_release when v(slow_reset)=$&half rise=1
if slow_trip > 0
  meas tran slow_held find v(slow_reset) at=slow_trip
  meas tran slow_trip_v find v(slow_supply) at=slow_trip
end
if slow_trip <= 0 or slow_release <= slow_trip or slow_held > 0.1*$&vdd or slow_trip_v <= 0
  echo "por with the 1 ms ramp: no trip, no release or an early release"
  set failed = 1
else
  let delay_us = 1e6*(slow_release - slow_trip)
  echo "por_release_v = $&slow_trip_v"
  echo "por_delay_us = $&delay_us"
end

let idle = 1
meas tran idle avg i(VSLOW) from=1.05m to=1.1m

let idle_ua = -1e6*idle
if idle_ua <= 0
  echo "por idle current not measured"
  set failed = 1
else
  echo "por_idle_ua = $&idle_ua"
end

if $failed = 1
  quit 1
end
rusage totcputime
.endc
.end
