.subckt wr_error_amp VOUT VREF VTAP VTAPH ASSIST VCTRL IBIAS VDD VSS
XNET VOUT VTAP VTAPH ASSIST VCTRL sum VSS wr_error_amp_network
XAMP VREF sum VCTRL IBIAS VDD VSS wr_opamp
.ends wr_error_amp

.subckt wr_error_amp_network VOUT VTAP VTAPH ASSIST VCTRL SUM VSS

* vout divider, 500 kohm
* every 50 kohm unit is the same strip so the half-point ratio tracks
XRU1 VOUT upper1 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRU2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRU3 upper2 upper3 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRU4 upper3 upper4 VSS sky130_fd_pr__res_high_po w=1.41 l=220
* the droop tap sits 12.9 kohm above the half point, which puts the trip near 947 mV, below the
* 972 mV ripple trough at the fast corner
XRU5 upper4 VTAP VSS sky130_fd_pr__res_high_po w=1.41 l=162.71
XRTAP VTAP half VSS sky130_fd_pr__res_high_po w=1.41 l=56.89
* speed-up capacitor across the upper divider, matched to the droop pair on VTAP, so the tap follows
* a load step without the 70 ns lag of the divider resistance into that pair
XCFF VOUT VTAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* the overshoot tap sits 9.8 kohm below the half point, which puts the trip near 1046 mV, below the
* 1055 mV plateau that start-up reaches at the slow corner and above the 1028 mV ripple crest at the
* fast corner
XRTAPH half VTAPH VSS sky130_fd_pr__res_high_po w=1.41 l=43.12
XRL1 VTAPH lower1 VSS sky130_fd_pr__res_high_po w=1.41 l=176.48
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL5 lower4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=220

* integrator input, 2 mohm
* large against the divider so the pi current barely moves the taps
XRIN1 half input1 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN2 input1 input2 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN3 input2 input3 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN4 input3 input4 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN5 input4 input5 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN6 input5 input6 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN7 input6 input7 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN8 input7 SUM VSS sky130_fd_pr__res_high_po w=0.69 l=543

* pi feedback, 2 mohm and 3.5 pF
* ti and tz of 7 us keep about 58 degrees in an averaged estimate at the fast corner and 50 uA,
* where the output pole sits near 21 kHz and half a period of the 180 kHz clock delays the loop by 2.8 us
* the capacitor sits on the vctrl side, so current drawn from assist charges it without a step through rz
XRZ1 SUM zero1 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ2 zero1 zero2 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ3 zero2 zero3 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ4 zero3 zero4 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ5 zero4 zero5 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ6 zero5 zero6 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ7 zero6 zero7 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ8 zero7 ASSIST VSS sky130_fd_pr__res_high_po w=0.69 l=543
XCZ ASSIST VCTRL sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
* wire load, met3 plate of cz
CWCZ VCTRL VSS 30f

* anti-windup clamp near 1.3 V
XMCL VCTRL VCTRL SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wr_error_amp_network
