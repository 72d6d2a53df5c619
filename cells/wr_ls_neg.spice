.subckt wr_ls_neg IN OUT VDD VSS VNEG

* input inverter
XMPI in_bar IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI in_bar IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-ups win against the latch, which spans VNEG to VDD and so is g5v0d10v5;
* at 2 um they flipped so slowly at 1.62 V and -40 C that NX at 1/7 sat near +0.2 V, so they are 4 um
XMP1 OUT_BAR IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT in_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 OUT_BAR OUT VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 OUT OUT_BAR VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load
CWOUT OUT VSS 10f
.ends wr_ls_neg
