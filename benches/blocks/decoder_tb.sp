decoder_tb: gate-level decoder from power-up at 3/5, 10 MHz clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param period=100n
.csparam vdd={vdd}
* the netlist is reached through the cells folder, which run_corner.sh rewrites
.include ../../cells/../build/rtl/wr_decoder.spice
.options num_threads=1

.subckt clock_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies up in 200 ns, the logic on its own source
VDD vdd 0 pwl(0 0 200n {vdd})
VLOGIC vdd_logic vdd 0

* 10 MHz clock from 300 ns with 1 ns edges, through 1 kOhm and an inverter
VCLK clk_source 0 pulse({vdd} 0 300n 1n 1n {period/2-1n} {period})
RCLK clk_source clk_in 1k
XDRV clk_in clk vdd 0 clock_inverter
CCLK clk 0 50f

* pins through 1 kOhm, ratio 3/5, test mode off, sequencer reset held
RRST rst_n 0 1k
RTEST test_en 0 1k
RR0 ratio0 vdd 1k
RR1 ratio1 0 1k
RR2 ratio2 vdd 1k
RR3 ratio3 vdd 1k
RR4 ratio4 vdd 1k
RR5 ratio5 0 1k

XDUT clk rst_n test_en ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm
+ xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx
+ hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1
+ hn_xl hp_xl ratio_err tap0 tap1 vdd_logic 0 wr_decoder

* array inputs and wire, about 50 fF on every output
CL1 en_s2 0 50f
CL2 en_s1 0 50f
CL3 en_nm 0 50f
CL4 en_sx 0 50f
CL5 en_nx 0 50f
CL6 x2_vdd 0 50f
CL7 x2_vss 0 50f
CL8 x2_nm 0 50f
CL9 x1_vdd 0 50f
CL10 x1_vss 0 50f
CL11 x1_nm 0 50f
CL12 xl_vdd 0 50f
CL13 xl_vss 0 50f
CL14 xl_nm 0 50f
CL15 xm_vdd 0 50f
CL16 xm_vss 0 50f
CL17 byp 0 50f
CL18 mode 0 50f
CL19 wneg_nx 0 50f
CL20 wpos_nx 0 50f
CL21 hn_vout 0 50f
CL22 hp_vout 0 50f
CL23 hn_out1 0 50f
CL24 hp_out1 0 50f
CL25 hn_nm 0 50f
CL26 hp_nm 0 50f
CL27 hn_x2 0 50f
CL28 hp_x2 0 50f
CL29 hn_x1 0 50f
CL30 hp_x1 0 50f
CL31 hn_xl 0 50f
CL32 hp_xl 0 50f
CL33 ratio_err 0 50f
CL34 tap0 0 50f
CL35 tap1 0 50f

.control
set num_threads=1
save clk en_s2 en_s1 en_nm en_sx en_nx x2_vdd x2_vss x2_nm x1_vdd x1_vss x1_nm
+ xl_vdd xl_vss xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx
+ hn_vout hp_vout hn_out1 hp_out1 hn_nm hp_nm hn_x2 hp_x2 hn_x1 hp_x1
+ hn_xl hp_xl ratio_err tap0 tap1 i(VLOGIC)
tran 0.2n 2.6u
rusage totcputime

let half = $&vdd/2
let last = length(time) - 1
let wrong = 0
let settled = 0

* levels decoded for 3/5, each node settled after the last sample on the wrong side
foreach node en_s2 en_s1 en_nm x2_vdd x1_nm xl_vss hp_vout hn_out1 hn_nm hp_x2 hn_x1 hn_xl
  let late = vecmax(time * (v($node) lt half))
  let settled = max(settled, late)
  if v($node)[last] lt half
    echo "wrong level on $node"
    let wrong = wrong + 1
  end
end
foreach node en_sx en_nx x2_vss x2_nm x1_vdd x1_vss xl_vdd xl_nm xm_vdd xm_vss byp mode wneg_nx wpos_nx hn_vout hp_out1 hp_nm hn_x2 hp_x1 hp_xl ratio_err tap0 tap1
  let late = vecmax(time * (v($node) gt half))
  let settled = max(settled, late)
  if v($node)[last] gt half
    echo "wrong level on $node"
    let wrong = wrong + 1
  end
end

* from the first rising clock edge
let settle = (settled - 300n) * 1e9

let supply_sentinel = -1
let logic_current = supply_sentinel
meas tran logic_current avg i(VLOGIC) from=1.6u to=2.6u
if logic_current eq supply_sentinel
  echo "supply current not measured"
else
  let supply = logic_current * 1e6
  echo "supply_ua = $&supply"
end
echo "settle_ns = $&settle"
echo "wrong_outputs = $&wrong"
.endc
.end
