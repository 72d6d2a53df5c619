.subckt wr_over_cmp VTAPH VREF ASSIST VCTRL IBIAS VDD VSS

* overshoot comparator: the droop comparator's input stage with its inputs swapped, so it trips
* when VTAPH rises above VREF, about 40 mV above the set point at VOUT; while tripped it sources
* a fixed current into the PI capacitor and VCTRL falls at about 0.5 V/us, which undoes the
* windup of start-up and of a load release in about 1 us instead of the integrator's tens of us

* bias, 0.5 uA in
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input stage
* pair and mirror as in the droop comparator, 64 and 16 um2, for the same offset spread
XMP1 mirror VTAPH tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 first VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis
* a trickle into the first stage while tripped gives about 6 mV at VTAPH
XMPH1 hyst1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* assist source, 1 uA while tripped
* ASSIST sits near 0.5 V, which leaves the 2 by 2 um mirror more than 0.8 V of headroom at 1.62 V.
* Every nA that reaches ASSIST while idle moves the set point by about 2 mV at VOUT (through RIN). A
* 0.15 um switch leaks 89 nA at 125 C fast and a 1 um one 1.5 pA, so the switch is long. Switching the
* mirror gate instead disturbed IBIAS on every trip and raised VOUT after start-up by 38 mV at the slow corner
XMPS1 source1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMPS2 gated over_n source1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* native cut-off: with its source on ASSIST the nvt device stops the current once VCTRL falls to
* about 0.2 to 0.46 V over the corners, where the vco is already near its floor; without it the
* integrator saturates at VSS, the current runs through RZ and RIN into the divider, lifts VTAPH and
* holds the comparator tripped, a latch that DC sweeps of the amplifier loop found at VOUT 0.9 V
XMNS3 gated VCTRL ASSIST VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wr_over_cmp
