wensley-rail ratio logic as kit transistors, every ratio and three invalid codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/rtl/wr_decoder.spice
.param vdd=1.8

* supply
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
CDECOUPLE vdd 0 1n
VGROUND vss 0 0

* 25 MHz clock with 200 ps edges, within the range of the vco
VCLOCK clk_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
RCLOCK clk_source clk 1k

* power-on reset released after 150 ns, sequencer reset and test mode held low
VPOR por_source 0 pwl(0 0 150n 0 150.2n {vdd})
RPOR por_source por_n 1k
RRESET rst_n vss 1k
RTEST test_en vss 1k

* codes change between clock edges and are held 10 clocks, an invalid code 5
* 1/7 0/5 1/6 1/5 1/4 2/7 1/3 2/5 3/7 6/4 1/2 4/7 3/5 2/3 5/7 1/1 3/4 4/5 5/6 6/7
VRATIO0 ratio0_source 0 pwl(0 {vdd} 680n {vdd} 680.2n 0 1080n 0 1080.2n {vdd} 1480n {vdd}
+ 1480.2n 0 1880n 0 1880.2n {vdd} 3480n {vdd} 3480.2n 0 4080n 0 4080.2n {vdd} 5880n {vdd}
+ 5880.2n 0 6280n 0 6280.2n {vdd} 6680n {vdd} 6680.2n 0 7080n 0 7080.2n {vdd})
RRATIO0 ratio0_source ratio0 1k
VRATIO1 ratio1_source 0 pwl(0 {vdd} 480n {vdd} 480.2n 0 680n 0 680.2n {vdd} 1080n {vdd}
+ 1080.2n 0 1880n 0 1880.2n {vdd} 2680n {vdd} 2680.2n 0 3080n 0 3080.2n {vdd} 3480n {vdd}
+ 3480.2n 0 3680n 0 3680.2n {vdd} 4480n {vdd} 4480.2n 0 4880n 0 4880.2n {vdd} 5680n {vdd}
+ 5680.2n 0 6680n 0 6680.2n {vdd})
RRATIO1 ratio1_source ratio1 1k
VRATIO2 ratio2_source 0 pwl(0 {vdd} 2280n {vdd} 2280.2n 0 2680n 0 2680.2n {vdd} 3680n {vdd}
+ 3680.2n 0 4080n 0 4080.2n {vdd} 4880n {vdd} 4880.2n 0 5280n 0 5280.2n {vdd} 5680n {vdd}
+ 5680.2n 0 5880n 0 5880.2n {vdd})
RRATIO2 ratio2_source ratio2 1k
VRATIO3 ratio3_source 0 pwl(0 {vdd} 480n {vdd} 480.2n 0 680n 0 680.2n {vdd} 1880n {vdd}
+ 1880.2n 0 2280n 0 2280.2n {vdd} 2680n {vdd} 2680.2n 0 3080n 0 3080.2n {vdd} 3480n {vdd}
+ 3480.2n 0 3680n 0 3680.2n {vdd} 4080n {vdd} 4080.2n 0 4480n 0 4480.2n {vdd} 4880n {vdd}
+ 4880.2n 0 5280n 0 5280.2n {vdd} 6280n {vdd} 6280.2n 0 6680n 0 6680.2n {vdd} 7080n {vdd}
+ 7080.2n 0)
RRATIO3 ratio3_source ratio3 1k
VRATIO4 ratio4_source 0 pwl(0 0 1880n 0 1880.2n {vdd} 2280n {vdd} 2280.2n 0 2680n 0
+ 2680.2n {vdd} 3680n {vdd} 3680.2n 0 4480n 0 4480.2n {vdd} 5280n {vdd} 5280.2n 0 5880n 0
+ 5880.2n {vdd} 6280n {vdd} 6280.2n 0 7080n 0 7080.2n {vdd})
RRATIO4 ratio4_source ratio4 1k
VRATIO5 ratio5_source 0 pwl(0 0 3480n 0 3480.2n {vdd} 3680n {vdd} 3680.2n 0 4080n 0
+ 4080.2n {vdd} 4480n {vdd} 4480.2n 0 5280n 0 5280.2n {vdd} 5680n {vdd} 5680.2n 0 6280n 0
+ 6280.2n {vdd})
RRATIO5 ratio5_source ratio5 1k

XDUT clk rst_n por_n test_en ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm
+ xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx
+ hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1
+ hn_xl hp_xl ratio_err tap0 tap1 vdd vss wr_decoder

* Each output carries the gates it drives in the array, as one nfet of the
* summed gate width, and 50 fF of wire as MIM. The widest are the select
* nfets (120 um) and the bypass pair, the lightest the select inverters.
XG_en_s2 vss en_s2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW_en_s2 en_s2 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_en_s1 vss en_s1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW_en_s1 en_s1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_en_nm vss en_nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW_en_nm en_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_en_sx vss en_sx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW_en_sx en_sx vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_en_nx vss en_nx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW_en_nx en_nx vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x2_vdd vss x2_vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW_x2_vdd x2_vdd vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x2_vss vss x2_vss vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
XW_x2_vss x2_vss vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x2_nm vss x2_nm vss vss sky130_fd_pr__nfet_01v8 w=123 l=0.15 ad=35.67 as=35.67 pd=246.6 ps=246.6
XW_x2_nm x2_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x1_vdd vss x1_vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW_x1_vdd x1_vdd vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x1_vss vss x1_vss vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
XW_x1_vss x1_vss vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_x1_nm vss x1_nm vss vss sky130_fd_pr__nfet_01v8 w=123 l=0.15 ad=35.67 as=35.67 pd=246.6 ps=246.6
XW_x1_nm x1_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_xl_vdd vss xl_vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW_xl_vdd xl_vdd vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_xl_vss vss xl_vss vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
XW_xl_vss xl_vss vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_xl_nm vss xl_nm vss vss sky130_fd_pr__nfet_01v8 w=123 l=0.15 ad=35.67 as=35.67 pd=246.6 ps=246.6
XW_xl_nm xl_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_xm_vdd vss xm_vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW_xm_vdd xm_vdd vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_xm_vss vss xm_vss vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XW_xm_vss xm_vss vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_byp vss byp vss vss sky130_fd_pr__nfet_01v8 w=123 l=0.15 ad=35.67 as=35.67 pd=246.6 ps=246.6
XW_byp byp vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_mode vss mode vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XW_mode mode vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_wneg_nx vss wneg_nx vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XW_wneg_nx wneg_nx vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_wpos_nx vss wpos_nx vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XW_wpos_nx wpos_nx vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_vout vss hn_vout vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58
XW_hn_vout hn_vout vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_vout vss hp_vout vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
XW_hp_vout hp_vout vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_out1 vss hn_out1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XW_hn_out1 hn_out1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_out1 vss hp_out1 vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.15 ad=3.886 as=3.886 pd=27.38 ps=27.38
XW_hp_out1 hp_out1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_nm vss hn_nm vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XW_hn_nm hn_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_nm vss hp_nm vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XW_hp_nm hp_nm vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_x2 vss hn_x2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XW_hn_x2 hn_x2 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_x2 vss hp_x2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XW_hp_x2 hp_x2 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_x1 vss hn_x1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XW_hn_x1 hn_x1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_x1 vss hp_x1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XW_hp_x1 hp_x1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hn_xl vss hn_xl vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XW_hn_xl hn_xl vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_hp_xl vss hp_xl vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XW_hp_xl hp_xl vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_tap0 vss tap0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW_tap0 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XG_tap1 vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW_tap1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81

* RATIO_ERR leaves the chip, 2 pF of pad and board
XW_ratio_err ratio_err vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* KLU and the whole-converter tolerances took half the CPU of the defaults on a 1.5 us run at the slow corner
.options klu reltol=3e-3 vntol=1e-5 abstol=1e-10 trtol=15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1 hn_xl hp_xl ratio_err tap0 tap1
* with a 10 ns maximum step a flop at the slow corner captured a clock late
tran 10n 7480n 0 4n
wrdata logic_gates.data ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1 hn_xl hp_xl ratio_err tap0 tap1
.endc
.end
