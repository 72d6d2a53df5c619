* initial state of a converter instance XDUT near its operating point
* The deck sets p, q, vdd, vout_start and vctrl_start. Each flying capacitor starts at the mean of its
* two phase voltages, half a in the phase of its T1 and B1 terminals and half b in the other. Rails of
* roles that the code leaves idle start at VSS.

.param code = {8*p + q}
.param high_mode = {(code == 19 || code == 37 || code == 38 || code == 39 || code == 46 || code == 47 || code == 55) ? 1 : 0}

* rail levels, 0 vss, 1 vdd, 2 nm, 3 nx, as the decoder selects them for every ratio in lowest terms
.param rail_x2 = {(code == 14 || code == 15 || code == 23 || code == 46 || code == 47 || code == 55) ? 3
+ : (code == 11 || code == 19 || code == 22 || code == 30 || code == 31 || code == 38 || code == 39) ? 2
+ : (code == 12 || code == 13 || code == 21) ? 0 : 1}
.param rail_x1 = {(code == 10 || code == 11 || code == 20 || code == 22) ? 0
+ : (code == 12 || code == 14 || code == 19 || code == 28 || code == 30 || code == 38 || code == 46) ? 1 : 2}
.param rail_xl = {(code == 19 || code == 21 || code == 23 || code == 37 || code == 38 || code == 39 || code == 55) ? 1 : 0}
.param nx_used = {rail_x2 == 3 ? 1 : 0}
.param bypass = {rail_x1 == rail_xl ? 1 : 0}

.param nm_level = {vdd - vout_start}
.param nx_level = {nx_used ? (high_mode ? 2*vdd - vout_start : 0 - vout_start) : 0}
.param xm_level = {nx_used ? high_mode*vdd : 0}
.param x2_level = {rail_x2 == 0 ? 0 : rail_x2 == 1 ? vdd : rail_x2 == 2 ? nm_level : nx_level}
.param x1_level = {rail_x1 == 0 ? 0 : rail_x1 == 1 ? vdd : nm_level}
.param xl_level = {rail_xl == 0 ? 0 : rail_xl == 1 ? vdd : nm_level}
.param out1_level = {bypass ? x1_level : (x1_level + xl_level)/2}
.param stage2 = {(x2_level - out1_level)/2}
.param stage1 = {bypass ? 0 : (x1_level - xl_level)/2}

* rails
.ic v(vout)={vout_start} v(xdut.xcore.out1)={out1_level} v(xdut.xcore.nm)={nm_level}
.ic v(xdut.xcore.nx)={nx_level} v(xdut.xcore.xarray.xm)={xm_level}
.ic v(xdut.xcore.xarray.x2)={x2_level} v(xdut.xcore.xarray.x1)={x1_level} v(xdut.xcore.xarray.xl)={xl_level}
.ic v(xdut.xcore.vneg)={nx_used*(1 - high_mode)*nx_level}
.ic v(xdut.xcore.vpos)={nx_used*high_mode ? nx_level : vdd}

* loop
.ic v(xdut.xcore.vctrl)={vctrl_start} v(xdut.xcore.assist)=0.5 v(xdut.xcore.xea.sum)=0.5

* stage 2, main or S2X, whichever the code uses
.ic v(xdut.xcore.xarray.xus2a0.top)={nx_used ? vout_start : x2_level} v(xdut.xcore.xarray.xus2a0.bot)={nx_used ? vout_start : x2_level - stage2}
.ic v(xdut.xcore.xarray.xus2a1.top)={nx_used ? vout_start : x2_level} v(xdut.xcore.xarray.xus2a1.bot)={nx_used ? vout_start : x2_level - stage2}
.ic v(xdut.xcore.xarray.xus2b0.top)={nx_used ? vout_start : out1_level + stage2} v(xdut.xcore.xarray.xus2b0.bot)={nx_used ? vout_start : out1_level}
.ic v(xdut.xcore.xarray.xus2b1.top)={nx_used ? vout_start : out1_level + stage2} v(xdut.xcore.xarray.xus2b1.bot)={nx_used ? vout_start : out1_level}
.ic v(xdut.xcore.xarray.xusxa0.top)={nx_used ? x2_level : vout_start} v(xdut.xcore.xarray.xusxa0.bot)={nx_used ? x2_level - stage2 : vout_start}
.ic v(xdut.xcore.xarray.xusxb0.top)={nx_used ? out1_level + stage2 : vout_start} v(xdut.xcore.xarray.xusxb0.bot)={nx_used ? out1_level : vout_start}

* stage 1
.ic v(xdut.xcore.xarray.xus1a0.top)={x1_level} v(xdut.xcore.xarray.xus1a0.bot)={x1_level - stage1}
.ic v(xdut.xcore.xarray.xus1b0.top)={xl_level + stage1} v(xdut.xcore.xarray.xus1b0.bot)={xl_level}

* negators
.ic v(xdut.xcore.xarray.xunma0.top)={vout_start} v(xdut.xcore.xarray.xunma0.bot)=0
.ic v(xdut.xcore.xarray.xunmb0.top)={vdd} v(xdut.xcore.xarray.xunmb0.bot)={nm_level}
.ic v(xdut.xcore.xarray.xunxa0.top)={xm_level} v(xdut.xcore.xarray.xunxa0.bot)={nx_used ? vout_start : 0}
.ic v(xdut.xcore.xarray.xunxb0.top)={nx_level} v(xdut.xcore.xarray.xunxb0.bot)={xm_level}

* power-on reset starts asserted and releases about 0.5 us later, so the select registers are
* reset before the first clock without a full delay
.ic v(xdut.xpor.delay)=0.5

* tolerances for whole-converter transients
* a 1.6 us test-mode run at 3/5 took 1.6 times less CPU with these than with the defaults, and VOUT moved by 2 uV
.options reltol=3e-3 vntol=1e-5 abstol=1e-10 klu
