.subckt wr_core VDD VSS VOUT VREF TEST_EN CLK_TEST TEST_OUT CLK
+ EN_S2 EN_S1 EN_NM EN_SX EN_NX X2_VDD X2_VSS X2_NM X1_VDD X1_VSS X1_NM
+ XL_VDD XL_VSS XL_NM XM_VDD XM_VSS BYP MODE WNEG_NX WPOS_NX
+ HN_VOUT HP_VOUT HN_OUT1 HP_OUT1 HN_NM HP_NM HN_X2 HP_X2 HN_X1 HP_X1 HN_XL HP_XL
+ TAP0 TAP1

* bias
XBIAS IB_EA IB_CMP IB_BUF IB_VCO IB_OVR VDD VSS wr_bias

* regulation loop
XEA VOUT VREF VTAP VTAPH ASSIST VCTRL IB_EA VDD VSS wr_error_amp
XCMP VTAP VREF ASSIST BOOST IB_CMP VDD VSS wr_droop_cmp
XOVR VTAPH VREF ASSIST VCTRL IB_OVR VDD VSS wr_over_cmp
XVCO VCTRL BOOST IB_VCO CLK_VCO VDD VSS wr_vco

* clocking
* the select registers take the mux output, so the vco clocks them whenever TEST_EN is low
XMUX CLK_VCO CLK_TEST TEST_EN CLK VDD VSS wr_clk_mux
XNOV CLK PH1 PH2 VDD VSS wr_nov

* power array
XARRAY VOUT OUT1 NM NX VNEG VPOS PH1 PH2 EN_S2 EN_S1 EN_NM EN_SX EN_NX
+ X2_VDD X2_VSS X2_NM X1_VDD X1_VSS X1_NM XL_VDD XL_VSS XL_NM XM_VDD XM_VSS BYP MODE WNEG_NX WPOS_NX
+ HN_VOUT HP_VOUT HN_OUT1 HP_OUT1 HN_NM HP_NM HN_X2 HP_X2 HN_X1 HP_X1 HN_XL HP_XL
+ VDD VSS wr_power_array

* test path
XTMUX VOUT OUT1 NM VCTRL TAP0 TAP1 TEST_EN TEST_NODE VDD VSS wr_test_mux
XTDIV TEST_NODE TEST_DIV TEST_EN VDD VSS wr_test_div
XTBUF TEST_DIV TEST_OUT TEST_EN IB_BUF VDD VSS wr_test_buf

* wire load on the control nets
CWVCTRL VCTRL VSS 20f
CWCLK CLK VSS 50f
CWPH1 PH1 VSS 200f
CWPH2 PH2 VSS 200f
.ends
