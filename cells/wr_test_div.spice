.subckt wr_test_div IN OUT EN VDD VSS

* 2 mohm in twenty equal 100 kohm strips, ratio 9/20
* equal strips keep the ratio to their matching, not to the sheet resistance
XRU1 IN upper1 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU3 upper2 upper3 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU4 upper3 upper4 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU5 upper4 upper5 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU6 upper5 upper6 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU7 upper6 upper7 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU8 upper7 upper8 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU9 upper8 upper9 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU10 upper9 upper10 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRU11 upper10 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL1 OUT lower1 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL5 lower4 lower5 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL6 lower5 lower6 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL7 lower6 lower7 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL8 lower7 lower8 VSS sky130_fd_pr__res_high_po w=0.69 l=216
XRL9 lower8 foot VSS sky130_fd_pr__res_high_po w=0.69 l=216

* foot switch, off outside test mode so the divider draws nothing
* 4 um keeps its resistance near 0.2 % of the lower leg
XMFOOT foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wr_test_div
