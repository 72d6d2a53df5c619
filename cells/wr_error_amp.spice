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
* the tap sits 8.6 kohm above the half point, which centres the droop trip near 961 mV
XRU5 upper4 VTAP VSS sky130_fd_pr__res_high_po w=1.41 l=181.83
XRTAP VTAP half VSS sky130_fd_pr__res_high_po w=1.41 l=37.77
* the overshoot tap sits the same 8.6 kohm below the half point, which puts its trip near 1.04 V
XRTAPH half VTAPH VSS sky130_fd_pr__res_high_po w=1.41 l=37.77
XRL1 VTAPH lower1 VSS sky130_fd_pr__res_high_po w=1.41 l=181.83
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRL5 lower4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=220

* integrator input, 1 mohm
* large against the divider so the pi current barely moves vtap
XRIN1 half input1 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN2 input1 input2 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN3 input2 input3 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRIN4 input3 SUM VSS sky130_fd_pr__res_high_po w=0.69 l=543

* pi feedback, 500 kohm and 2 pF
* the capacitor sits on the vctrl side, so current drawn from assist charges it without a step through rz
XRZ1 SUM zero1 VSS sky130_fd_pr__res_high_po w=0.69 l=543
XRZ2 zero1 ASSIST VSS sky130_fd_pr__res_high_po w=0.69 l=543
XCZ ASSIST VCTRL sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* wire load, met3 plate of cz
CWCZ VCTRL VSS 20f

* anti-windup clamp near 1.3 V
XMCL VCTRL VCTRL SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wr_error_amp_network
