.subckt wr_over_cmp VTAPH VREF ASSIST VCTRL IBIAS VDD VSS

* bias, 0.5 uA in
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input stage
* the droop comparator's pair and mirror with the inputs swapped, so it trips as VTAPH rises past VREF
XMP1 mirror VTAPH tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 first VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis
* four times the droop comparator's trickle, so the assist holds on until VOUT is back near the set
* point instead of releasing 12 mV below the trip
XMPH1 hyst1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPH2 first over_n hyst1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain stage, 1 uA
XMN6 second first VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMP7 second IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* output inverters
* the first one is long to limit crowbar current on the slow edge of second
XMPI1 tripped second VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI1 tripped second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI2 over_n tripped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI2 over_n tripped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* assist source, 0.25 uA while tripped
* VCTRL falls at about 70 mV/us through the 3.5 pF integrator capacitor, which undoes start-up windup
* in about 5 us instead of the integrator's tens of us. At 1 uA VCTRL fell 0.3 V below its operating
* point before VOUT came back under the trip, and the droop assist, active only during short BOOST
* pulses, took over 10 us to bring it back.
* Every nA that reaches ASSIST while idle moves the set point by about 4 mV at VOUT (through RIN). A
* 0.15 um switch leaks 89 nA at 125 C fast and a 1 um one 1.5 pA, so the switch is long. Switching the
* mirror gate instead disturbed IBIAS on every trip and raised VOUT after start-up by 38 mV at the slow corner
XMPS1 source1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS2 gated over_n enabled VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* native cut-off: with its source on ASSIST the nvt device stops the current once VCTRL falls to
* about 0.2 V at typical; without it the integrator saturates at VSS, the current runs through RZ and
* RIN into the divider, lifts VTAPH and holds the comparator tripped, a latch that DC sweeps of the
* amplifier loop found at VOUT 0.9 V
XMNS3 gated VCTRL ASSIST VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor cut-off
* A replica of the vco control device against about 3 nA stops the assist once VCTRL falls to about
* 0.43 V at the fast corner, 0.55 V at typical and 0.64 V at the slow corner.
* At the fast corner and 125 C the native device conducts down to VCTRL 0 V, and the assist then held
* VCTRL at VSS below the 50 uA operating point while droop and overshoot trips took turns.
XMPR1 sense1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR2 sense2 IBIAS sense1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR3 sense3 IBIAS sense2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR4 floor_sense IBIAS sense3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNR floor_sense VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC enabled floor_sense source1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wr_over_cmp
