.subckt wr_ls_pos IN OUT VDD VSS VPOS

* input inverter
XMPI in_bar IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI in_bar IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs win against the latch, which spans VSS to VPOS and so is g5v0d10v5
XMN1 OUT_BAR IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT in_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 OUT OUT_BAR VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 OUT_BAR OUT VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
CWOUT OUT VSS 10f
.ends wr_ls_pos
