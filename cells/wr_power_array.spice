.subckt wr_power_array VOUT OUT1 NM NX VNEG VPOS PH1 PH2 EN_S2 EN_S1 EN_NM EN_SX EN_NX X2_VDD X2_VSS X2_NM X1_VDD X1_VSS X1_NM XL_VDD XL_VSS XL_NM XM_VDD XM_VSS BYP MODE WNEG_NX WPOS_NX HN_VOUT HP_VOUT HN_OUT1 HP_OUT1 HN_NM HP_NM HN_X2 HP_X2 HN_X1 HP_X1 HN_XL HP_XL VDD VSS

* mode complement for the half enables of the g5v0d10v5 switches
XMBn MODE_B MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBp MODE_B MODE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S2: half a switches T1 and B1 in PH1, half b in PH2
XGS2a PH1 PH2 EN_S2 HN_X2 HP_X2 HN_VOUT HP_VOUT HN_VOUT HP_VOUT HN_OUT1 HP_OUT1 S2a_T1N S2a_T1P S2a_B1N S2a_B1P S2a_T2N S2a_T2P S2a_B2N S2a_B2P VDD VSS wr_phase_gate
XUS2a0 X2 VOUT VOUT OUT1 S2a_T1N S2a_T1P S2a_B1N S2a_B1P S2a_T2N S2a_T2P S2a_B2N S2a_B2P VDD VSS wr_power_unit
XUS2a1 X2 VOUT VOUT OUT1 S2a_T1N S2a_T1P S2a_B1N S2a_B1P S2a_T2N S2a_T2P S2a_B2N S2a_B2P VDD VSS wr_power_unit
XGS2b PH2 PH1 EN_S2 HN_X2 HP_X2 HN_VOUT HP_VOUT HN_VOUT HP_VOUT HN_OUT1 HP_OUT1 S2b_T1N S2b_T1P S2b_B1N S2b_B1P S2b_T2N S2b_T2P S2b_B2N S2b_B2P VDD VSS wr_phase_gate
XUS2b0 X2 VOUT VOUT OUT1 S2b_T1N S2b_T1P S2b_B1N S2b_B1P S2b_T2N S2b_T2P S2b_B2N S2b_B2P VDD VSS wr_power_unit
XUS2b1 X2 VOUT VOUT OUT1 S2b_T1N S2b_T1P S2b_B1N S2b_B1P S2b_T2N S2b_T2P S2b_B2N S2b_B2P VDD VSS wr_power_unit

* S1: half a switches T1 and B1 in PH1, half b in PH2
XGS1a PH1 PH2 EN_S1 HN_X1 HP_X1 HN_OUT1 HP_OUT1 HN_OUT1 HP_OUT1 HN_XL HP_XL S1a_T1N S1a_T1P S1a_B1N S1a_B1P S1a_T2N S1a_T2P S1a_B2N S1a_B2P VDD VSS wr_phase_gate
XUS1a0 X1 OUT1 OUT1 XL S1a_T1N S1a_T1P S1a_B1N S1a_B1P S1a_T2N S1a_T2P S1a_B2N S1a_B2P VDD VSS wr_power_unit
XGS1b PH2 PH1 EN_S1 HN_X1 HP_X1 HN_OUT1 HP_OUT1 HN_OUT1 HP_OUT1 HN_XL HP_XL S1b_T1N S1b_T1P S1b_B1N S1b_B1P S1b_T2N S1b_T2P S1b_B2N S1b_B2P VDD VSS wr_phase_gate
XUS1b0 X1 OUT1 OUT1 XL S1b_T1N S1b_T1P S1b_B1N S1b_B1P S1b_T2N S1b_T2P S1b_B2N S1b_B2P VDD VSS wr_power_unit

* NM: half a switches T1 and B1 in PH1, half b in PH2
XGNMa PH1 PH2 EN_NM HN_VOUT HP_VOUT VDD VSS VSS VDD HN_NM HP_NM NMa_T1N NMa_T1P NMa_B1N NMa_B1P NMa_T2N NMa_T2P NMa_B2N NMa_B2P VDD VSS wr_phase_gate
XUNMa0 VOUT VSS VDD NM NMa_T1N NMa_T1P NMa_B1N NMa_B1P NMa_T2N NMa_T2P NMa_B2N NMa_B2P VDD VSS wr_power_unit
XGNMb PH2 PH1 EN_NM HN_VOUT HP_VOUT VDD VSS VSS VDD HN_NM HP_NM NMb_T1N NMb_T1P NMb_B1N NMb_B1P NMb_T2N NMb_T2P NMb_B2N NMb_B2P VDD VSS wr_phase_gate
XUNMb0 VOUT VSS VDD NM NMb_T1N NMb_T1P NMb_B1N NMb_B1P NMb_T2N NMb_T2P NMb_B2N NMb_B2P VDD VSS wr_power_unit

* SX: half a switches T1 and B1 in PH1, half b in PH2
* only these units bootstrap their T2 pmos, which joins the top plate to VOUT; the NX units' T2 pmos
* joins NX and has its full drive, and a bootstrap there added its VPOS charge to the load on NX
XGSXa PH1 PH2 EN_SX MODE_B MODE HN_VOUT HP_VOUT MODE_B MODE HN_OUT1 HP_OUT1 SXa_T1N SXa_T1P SXa_B1N SXa_B1P SXa_T2N SXa_T2P SXa_B2N SXa_B2P VDD VSS wr_phase_gate
XLNSXaT1 SXa_T1N SXa_T1NL VDD VSS VNEG wr_ls_neg
XLPSXaT1 SXa_T1P SXa_T1PL VDD VSS VPOS wr_ls_pos
XLNSXaT2 SXa_T2N SXa_T2NL VDD VSS VNEG wr_ls_neg
XLPSXaT2 SXa_T2P SXa_T2PL VDD VSS VPOS wr_ls_pos
XUSXa0 NX VOUT VOUT OUT1 SXa_T1NL SXa_T1PL SXa_B1N SXa_B1P SXa_T2NL SXa_T2PL SXa_B2N SXa_B2P VDD VSS VNEG VPOS wr_power_unit_sx
XGSXb PH2 PH1 EN_SX MODE_B MODE HN_VOUT HP_VOUT MODE_B MODE HN_OUT1 HP_OUT1 SXb_T1N SXb_T1P SXb_B1N SXb_B1P SXb_T2N SXb_T2P SXb_B2N SXb_B2P VDD VSS wr_phase_gate
XLNSXbT1 SXb_T1N SXb_T1NL VDD VSS VNEG wr_ls_neg
XLPSXbT1 SXb_T1P SXb_T1PL VDD VSS VPOS wr_ls_pos
XLNSXbT2 SXb_T2N SXb_T2NL VDD VSS VNEG wr_ls_neg
XLPSXbT2 SXb_T2P SXb_T2PL VDD VSS VPOS wr_ls_pos
XUSXb0 NX VOUT VOUT OUT1 SXb_T1NL SXb_T1PL SXb_B1N SXb_B1P SXb_T2NL SXb_T2PL SXb_B2N SXb_B2P VDD VSS VNEG VPOS wr_power_unit_sx

* NX: half a switches T1 and B1 in PH1, half b in PH2
XGNXa PH1 PH2 EN_NX MODE_B MODE HN_VOUT HP_VOUT MODE_B MODE MODE_B MODE NXa_T1N NXa_T1P NXa_B1N NXa_B1P NXa_T2N NXa_T2P NXa_B2N NXa_B2P VDD VSS wr_phase_gate
XLNNXaT1 NXa_T1N NXa_T1NL VDD VSS VNEG wr_ls_neg
XLPNXaT1 NXa_T1P NXa_T1PL VDD VSS VPOS wr_ls_pos
XLNNXaT2 NXa_T2N NXa_T2NL VDD VSS VNEG wr_ls_neg
XLPNXaT2 NXa_T2P NXa_T2PL VDD VSS VPOS wr_ls_pos
XUNXa0 XM VOUT NX XM NXa_T1NL NXa_T1PL NXa_B1N NXa_B1P NXa_T2NL NXa_T2PL NXa_B2N NXa_B2P VDD VSS VNEG VPOS wr_power_unit_hv
XGNXb PH2 PH1 EN_NX MODE_B MODE HN_VOUT HP_VOUT MODE_B MODE MODE_B MODE NXb_T1N NXb_T1P NXb_B1N NXb_B1P NXb_T2N NXb_T2P NXb_B2N NXb_B2P VDD VSS wr_phase_gate
XLNNXbT1 NXb_T1N NXb_T1NL VDD VSS VNEG wr_ls_neg
XLPNXbT1 NXb_T1P NXb_T1PL VDD VSS VPOS wr_ls_pos
XLNNXbT2 NXb_T2N NXb_T2NL VDD VSS VNEG wr_ls_neg
XLPNXbT2 NXb_T2P NXb_T2PL VDD VSS VPOS wr_ls_pos
XUNXb0 XM VOUT NX XM NXb_T1NL NXb_T1PL NXb_B1N NXb_B1P NXb_T2NL NXb_T2PL NXb_B2N NXb_B2P VDD VSS VNEG VPOS wr_power_unit_hv

* rail selects, four times the width of the phase switches they feed
* every pmos here is hvt, because the standard pmos at minimum length leaks about 0.12 uA/um at
* 125 C fast and the off selects alone took most of 160 uW at 3/5; the VDD selects are 384 um to keep
* their on-resistance
* X2
XIX2Vn X2_VDD_B X2_VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIX2Vp X2_VDD_B X2_VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIX2Mn X2_NM_B X2_NM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIX2Mp X2_NM_B X2_NM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX2V X2 X2_VDD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
XSX2G X2 X2_VSS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSX2MN X2 X2_NM NM VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSX2MP X2 X2_NM_B NM VDD sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
* X1
XIX1Vn X1_VDD_B X1_VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIX1Vp X1_VDD_B X1_VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIX1Mn X1_NM_B X1_NM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIX1Mp X1_NM_B X1_NM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX1V X1 X1_VDD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
XSX1G X1 X1_VSS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSX1MN X1 X1_NM NM VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSX1MP X1 X1_NM_B NM VDD sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
* XL
XIXLVn XL_VDD_B XL_VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIXLVp XL_VDD_B XL_VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIXLMn XL_NM_B XL_NM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIXLMp XL_NM_B XL_NM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSXLV XL XL_VDD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
XSXLG XL XL_VSS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSXLMN XL XL_NM NM VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XSXLMP XL XL_NM_B NM VDD sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* stage 1 bypass, X1 to OUT1 when both stage 1 inputs are equal
XIBYPn BYP_B BYP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBYPp BYP_B BYP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBYPN OUT1 BYP X1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XBYPP OUT1 BYP_B X1 VDD sky130_fd_pr__pfet_01v8_hvt w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* NX mode rail, VSS in low mode and VDD in high mode
XIXMVn XM_VDD_B XM_VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIXMVp XM_VDD_B XM_VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSXMV XM XM_VDD_B VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSXMG XM XM_VSS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* well rails
* static ties with full gate drive, VNEG to NX only in low mode and VPOS to NX only in high mode;
* otherwise VNEG sits at VSS and VPOS at VDD so that neither floats while NX is idle
XIWNn WNEG_B WNEG_NX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIWNp WNEG_B WNEG_NX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIWPn WPOS_B WPOS_NX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIWPp WPOS_B WPOS_NX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLWN1 WNEG_NX WNEG_L VDD VSS VNEG wr_ls_neg
XLWN2 WNEG_B WNEG_BL VDD VSS VNEG wr_ls_neg
XLWP1 WPOS_NX WPOS_L VDD VSS VPOS wr_ls_pos
XLWP2 WPOS_B WPOS_BL VDD VSS VPOS wr_ls_pos
XWN1 NX WNEG_L VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWN2 VSS WNEG_BL VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWP1 NX WPOS_BL VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWP2 VDD WPOS_L VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-up clamp, cross-coupled
XCN1 NX VSS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 VSS NX VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP1 NX VDD VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP2 VDD NX VPOS VPOS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDW1 VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18

* reservoirs, 3 pF each
XCNX NX VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCVN VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCVP VPOS VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* wire load: 100 fF on each rail inside the array
CWVOUT VOUT VSS 100f
CWOUT1 OUT1 VSS 100f
CWNM NM VSS 100f
CWNX NX VSS 100f
CWX2 X2 VSS 100f
CWX1 X1 VSS 100f
CWXL XL VSS 100f
CWXM XM VSS 100f
CWVNEG VNEG VSS 100f
CWVPOS VPOS VSS 100f
.ends
