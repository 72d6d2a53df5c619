.subckt wr_bias IB_EA IB_CMP IB_BUF IB_VCO IB_OVR VDD VSS

* core, about 0.5 uA a branch
XMP1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight times the density gap of mn1 sets the current through rset
XMN2 pgate ngate source VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRSET source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=360

* start-up
XMSU1 pull1 ngate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU2 pull2 ngate pull1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 kick ngate pull2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSI pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output mirrors
XMEA IB_EA ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMP IB_CMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBUF IB_BUF ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVCO IB_VCO ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMOVR IB_OVR ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wr_bias
