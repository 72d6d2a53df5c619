wr_decoder gate-level check at ratio 3/5, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/rtl/wr_decoder.spice
.temp 27
.options num_threads=1

* clock driver with the devices of sky130_fd_sc_hd__inv_1
.subckt bench_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

VDD vdd 0 1.8
VSS vss 0 0

* 5 MHz clock with 100 ps edges, inverted by the driver
VCLK clk_source 0 pulse(1.8 0 0 100p 100p 99.9n 200n)
XDRV clk_source clk vdd vss bench_inverter

* static pins through 10 kOhm, ratio 3/5 in normal mode
RRST rst_n vdd 10k
RTEST test_en vss 10k
RR0 ratio0 vdd 10k
RR1 ratio1 vss 10k
RR2 ratio2 vdd 10k
RR3 ratio3 vdd 10k
RR4 ratio4 vdd 10k
RR5 ratio5 vss 10k

XDUT clk rst_n test_en ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm
+ xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx
+ hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1
+ hn_xl hp_xl ratio_err tap0 tap1 vdd vss wr_decoder

* wire load on every output
CL1 en_s2 0 20f
CL2 en_s1 0 20f
CL3 en_nm 0 20f
CL4 en_sx 0 20f
CL5 en_nx 0 20f
CL6 x2_vdd 0 20f
CL7 x2_vss 0 20f
CL8 x2_nm 0 20f
CL9 x1_vdd 0 20f
CL10 x1_vss 0 20f
CL11 x1_nm 0 20f
CL12 xl_vdd 0 20f
CL13 xl_vss 0 20f
CL14 xl_nm 0 20f
CL15 xm_vdd 0 20f
CL16 xm_vss 0 20f
CL17 byp 0 20f
CL18 mode 0 20f
CL19 wneg_nx 0 20f
CL20 wpos_nx 0 20f
CL21 hn_vout 0 20f
CL22 hp_vout 0 20f
CL23 hn_out1 0 20f
CL24 hp_out1 0 20f
CL25 hn_nm 0 20f
CL26 hp_nm 0 20f
CL27 hn_x2 0 20f
CL28 hp_x2 0 20f
CL29 hn_x1 0 20f
CL30 hp_x1 0 20f
CL31 hn_xl 0 20f
CL32 hp_xl 0 20f
CL33 ratio_err 0 20f
CL34 tap0 0 20f
CL35 tap1 0 20f

.control
set num_threads=1
save clk en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm
+ xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx
+ hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1
+ hn_xl hp_xl ratio_err tap0 tap1
let start_cpu = 0
rusage totcputime
tran 0.1n 4u
rusage totcputime

* expected levels at 3.9 us, after the break and the role delay
compose names values en_s2 en_s1 en_nm en_sx en_nx
echo done
.endc
.end
