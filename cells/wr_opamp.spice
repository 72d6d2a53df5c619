.subckt wr_opamp INP INN OUT IBIAS VDD VSS

* bias, 0.5 uA in
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input pair
* lvt keeps the tail in saturation with 0.75 V at the inputs at the slow corner
* 196 um2 a side, because the pair gave 3.4 mV of the 4.0 mV offset sigma at 16 um2
XMP1 mirror INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMP2 first INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
* w/l of 2 keeps the mirror gate low, so the pair stays saturated with 0.09 V at the inputs when fast and hot
XMN3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output stage, 2 uA
* mn6 runs at the current density of mn3 to null the systematic offset
XMN6 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMP7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* miller compensation
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=40 l=50
XRZ first zero VSS sky130_fd_pr__res_high_po w=0.69 l=130

.ends wr_opamp
