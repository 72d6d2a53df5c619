.subckt wr_test_div IN OUT EN VDD VSS

* 20 units of 150 kohm, 11 above the tap and 9 below, ratio 0.45
XRU1 IN upper1 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU3 upper2 upper3 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU4 upper3 upper4 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU5 upper4 upper5 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU6 upper5 upper6 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU7 upper6 upper7 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU8 upper7 upper8 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU9 upper8 upper9 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU10 upper9 upper10 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRU11 upper10 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL1 OUT lower1 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL5 lower4 lower5 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL6 lower5 lower6 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL7 lower6 lower7 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL8 lower7 lower8 VSS sky130_fd_pr__res_high_po w=0.69 l=318
XRL9 lower8 foot VSS sky130_fd_pr__res_high_po w=0.69 l=318

* foot switch
* a few hundred ohm against 1.35 Mohm below the tap
XMSW foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wr_test_div
