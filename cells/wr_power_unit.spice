.subckt wr_power_unit T1 B1 T2 B2 GT1N GT1P GB1N GB1P GT2N GT2P GB2N GB2P VDD VSS

* flying capacitor, 120 pF: met4 is the shared top plate, met3 and met5 join on the B side
* the upper capacitor lists its met5 plate first, as LVS reads a MIM top plate first
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=173 l=173

* phase switches, lvt
* at 1.62 V and -40 C the standard-threshold pair leaves a dead band near 0.9 V (nmos 3 kohm at 0.8 V,
* pmos 4.2 kohm at 1.0 V), and test ratios there settled in several us instead of under one
* nmos 30 um: 33 ohm at a 0.4 V node, 68 ohm at 0.8 V (383 ohm slow and cold)
* pmos 80 um at 0.5 um: 339 ohm at a 1.0 V node slow and cold; at the 0.35 um minimum it read 179 ohm there
* but leaked 48 uA at 1.98 V and 125 C fast, against 5.3 uA at 0.5 um and 14.5 uA for the standard 0.15 um device
XNT1 TOP NT1 T1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPT1 TOP PT1 T1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XNB1 BOT NB1 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPB1 BOT PB1 B1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XNT2 TOP NT2 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPT2 TOP PT2 T2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XNB2 BOT NB2 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPB2 BOT PB2 B2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* final drivers, about 0.4 ns into each switch gate
* hvt pull-ups, to avoid the 0.12 uA/um that the standard pmos leaks at 125 C fast
XDNT1n NT1 GT1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNT1p NT1 GT1N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPT1n PT1 GT1P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPT1p PT1 GT1P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDNB1n NB1 GB1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB1p NB1 GB1N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB1n PB1 GB1P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB1p PB1 GB1P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDNT2n NT2 GT2N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNT2p NT2 GT2N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPT2n PT2 GT2P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPT2p PT2 GT2P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDNB2n NB2 GB2N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB2p NB2 GB2N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB2n PB2 GB2P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB2p PB2 GB2P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends
