.subckt wr_power_unit_sx T1 B1 T2 B2 GT1N GT1P GB1N GB1P GT2N GT2P GB2N GB2P VDD VSS VNEG VPOS

* flying capacitor, 120 pF as in the main unit: met4 is the shared top plate, met3 and met5 join on the B side
* the upper capacitor lists its met5 plate first, as LVS reads a MIM top plate first
* at 60 pF, with the bottom switches at half their present width, 6/7 read -15.3 mV at the fast corner
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=173 l=173

* top plate switches, g5v0d10v5
* the pmos is three times the 40 um that gave 1.45 kohm at a 1.4 V node slow and cold, which
* left 6/7 unsettled after 5 us there; its drivers are scaled with it, while the nmos drivers keep
* their first size, because three times larger ones loaded the VNEG level shifters and left NX
* positive at 1/7 at the slow corner
* the top plate reaches NX (-VOUT or 2 VDD - VOUT), so the nmos sits in deep n-well on VNEG
* and the pmos n-well is VPOS; low mode uses the nmos, high mode the pmos
XNT1 TOP NT1 T1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPT1 TOP PT1 T1 VPOS sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XNT2 TOP NT2 T2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPT2 TOP PT2 T2 VPOS sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* bottom plate switches, in range, lvt and sized as in the main unit
XNB1 BOT NB1 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPB1 BOT PB1 B1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XNB2 BOT NB2 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XPB2 BOT PB2 B2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* final drivers of the top plate switches in the VNEG..VDD and VSS..VPOS domains
XDNT1n NT1 GT1N VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNT1p NT1 GT1N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPT1n PT1 GT1P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDPT1p PT1 GT1P VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.58 ps=35.16
XDNT2n NT2 GT2N VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNT2p NT2 GT2N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPT2n PT2 GT2P BOOST2 BOOST2 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDPT2p PT2 GT2P VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.58 ps=35.16

* bootstrap of the T2 pmos gate
* in S2X, T2 is VOUT, where at 5/7 slow and cold the pmos had only VOUT of gate drive and read
* 12 kohm; its pull-down ends on BOOST2, which the clamp holds at VSS until KICK2 falls, and the
* falling KICK2 then takes PT2 about 0.65 V below VSS
* the clamp is gated by KICK2 because gated by PT2 it let go as PT2 fell, PT2 then shared its charge
* with BOOST2 and the pmos turned on 8 ns late in a 37 ns phase at the slow corner
* the pull-down and the clamp sit in an isolated p-well on BOOST2, in deep n-well on VDD
XBCL2 VSS KICK2 BOOST2 BOOST2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBC2 BOOST2 KICK2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the kick follows PT2 to VSS within a few ns; a 1/2 device kicked about 15 ns later at the slow corner
XBKn2 KICK2 GT2P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBKp2 KICK2 GT2P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* final drivers of the bottom plate switches
XDNB1n NB1 GB1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB1p NB1 GB1N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB1n PB1 GB1P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB1p PB1 GB1P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNB2n NB2 GB2N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB2p NB2 GB2N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB2n PB2 GB2P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB2p PB2 GB2P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
