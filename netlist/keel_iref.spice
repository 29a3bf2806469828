* keel_iref, written by power_keel.netlist.iref from design/sizing.json; do not edit
* keel_core, written by power_keel.netlist.core from design/sizing.json; do not edit
* keel_bjt, written by power_keel.netlist.bjt from design/sizing.json; do not edit
.subckt keel_bjt QA QB VSS
XQD_1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_3 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_4 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_5 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_6 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_1 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_2 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_3 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_7 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_8 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_4 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ1_1 QA QA VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_5 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_9 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_10 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_6 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_7 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQQ2_8 QB QB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_11 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_12 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_13 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_14 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_15 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD_16 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends
* keel_res, written by power_keel.netlist.core from design/sizing.json; do not edit
.subckt keel_res A QB VSS B
XRD_1 VSS VSS VSS rppd w=0.5u l=14u b=0
XRD_2 VSS VSS VSS rppd w=0.5u l=14u b=0
XR0_1 B R0_1 VSS rppd w=0.5u l=14u b=0
XR0_2 R0_1 R0_2 VSS rppd w=0.5u l=14u b=0
XR0_3 R0_2 R0_3 VSS rsil w=0.5u l=14u b=0
XR0_4 R0_3 R0_4 VSS rppd w=0.5u l=14u b=0
XR0_5 R0_4 QB VSS rppd w=0.5u l=14u b=0
XR1A_1 A R1A_1 VSS rppd w=0.5u l=14u b=0
XR1A_2 R1A_1 R1A_2 VSS rppd w=0.5u l=14u b=0
XR1A_3 R1A_2 R1A_3 VSS rppd w=0.5u l=14u b=0
XR1A_4 R1A_3 R1A_4 VSS rppd w=0.5u l=14u b=0
XR1A_5 R1A_4 R1A_5 VSS rppd w=0.5u l=14u b=0
XR1A_6 R1A_5 R1A_6 VSS rppd w=0.5u l=14u b=0
XR1A_7 R1A_6 R1A_7 VSS rppd w=0.5u l=14u b=0
XR1A_8 R1A_7 R1A_8 VSS rppd w=0.5u l=14u b=0
XR1A_9 R1A_8 R1A_9 VSS rppd w=0.5u l=14u b=0
XR1A_10 R1A_9 R1A_10 VSS rppd w=0.5u l=14u b=0
XR1A_11 R1A_10 R1A_11 VSS rppd w=0.5u l=14u b=0
XR1A_12 R1A_11 R1A_12 VSS rppd w=0.5u l=14u b=0
XR1A_13 R1A_12 R1A_13 VSS rppd w=0.5u l=14u b=0
XR1A_14 R1A_13 R1A_14 VSS rppd w=0.5u l=14u b=0
XR1A_15 R1A_14 R1A_15 VSS rppd w=0.5u l=14u b=0
XR1A_16 R1A_15 R1A_16 VSS rsil w=0.5u l=14u b=0
XR1A_17 R1A_16 R1A_17 VSS rsil w=0.5u l=14u b=0
XR1A_18 R1A_17 R1A_18 VSS rppd w=0.5u l=14u b=0
XR1A_19 R1A_18 R1A_19 VSS rppd w=0.5u l=14u b=0
XR1A_20 R1A_19 R1A_20 VSS rppd w=0.5u l=14u b=0
XR1A_21 R1A_20 R1A_21 VSS rppd w=0.5u l=14u b=0
XR1A_22 R1A_21 R1A_22 VSS rppd w=0.5u l=14u b=0
XR1A_23 R1A_22 R1A_23 VSS rppd w=0.5u l=14u b=0
XR1A_24 R1A_23 R1A_24 VSS rppd w=0.5u l=14u b=0
XR1A_25 R1A_24 R1A_25 VSS rppd w=0.5u l=14u b=0
XR1A_26 R1A_25 R1A_26 VSS rppd w=0.5u l=14u b=0
XR1A_27 R1A_26 R1A_27 VSS rppd w=0.5u l=14u b=0
XR1A_28 R1A_27 R1A_28 VSS rppd w=0.5u l=14u b=0
XR1A_29 R1A_28 R1A_29 VSS rppd w=0.5u l=14u b=0
XR1A_30 R1A_29 R1A_30 VSS rppd w=0.5u l=14u b=0
XR1A_31 R1A_30 R1A_31 VSS rppd w=0.5u l=14u b=0
XR1A_32 R1A_31 VSS VSS rppd w=0.5u l=14u b=0
XR1B_1 B R1B_1 VSS rppd w=0.5u l=14u b=0
XR1B_2 R1B_1 R1B_2 VSS rppd w=0.5u l=14u b=0
XR1B_3 R1B_2 R1B_3 VSS rppd w=0.5u l=14u b=0
XR1B_4 R1B_3 R1B_4 VSS rppd w=0.5u l=14u b=0
XR1B_5 R1B_4 R1B_5 VSS rppd w=0.5u l=14u b=0
XR1B_6 R1B_5 R1B_6 VSS rppd w=0.5u l=14u b=0
XR1B_7 R1B_6 R1B_7 VSS rppd w=0.5u l=14u b=0
XR1B_8 R1B_7 R1B_8 VSS rppd w=0.5u l=14u b=0
XR1B_9 R1B_8 R1B_9 VSS rppd w=0.5u l=14u b=0
XR1B_10 R1B_9 R1B_10 VSS rppd w=0.5u l=14u b=0
XR1B_11 R1B_10 R1B_11 VSS rppd w=0.5u l=14u b=0
XR1B_12 R1B_11 R1B_12 VSS rppd w=0.5u l=14u b=0
XR1B_13 R1B_12 R1B_13 VSS rppd w=0.5u l=14u b=0
XR1B_14 R1B_13 R1B_14 VSS rppd w=0.5u l=14u b=0
XR1B_15 R1B_14 R1B_15 VSS rppd w=0.5u l=14u b=0
XR1B_16 R1B_15 R1B_16 VSS rsil w=0.5u l=14u b=0
XR1B_17 R1B_16 R1B_17 VSS rsil w=0.5u l=14u b=0
XR1B_18 R1B_17 R1B_18 VSS rppd w=0.5u l=14u b=0
XR1B_19 R1B_18 R1B_19 VSS rppd w=0.5u l=14u b=0
XR1B_20 R1B_19 R1B_20 VSS rppd w=0.5u l=14u b=0
XR1B_21 R1B_20 R1B_21 VSS rppd w=0.5u l=14u b=0
XR1B_22 R1B_21 R1B_22 VSS rppd w=0.5u l=14u b=0
XR1B_23 R1B_22 R1B_23 VSS rppd w=0.5u l=14u b=0
XR1B_24 R1B_23 R1B_24 VSS rppd w=0.5u l=14u b=0
XR1B_25 R1B_24 R1B_25 VSS rppd w=0.5u l=14u b=0
XR1B_26 R1B_25 R1B_26 VSS rppd w=0.5u l=14u b=0
XR1B_27 R1B_26 R1B_27 VSS rppd w=0.5u l=14u b=0
XR1B_28 R1B_27 R1B_28 VSS rppd w=0.5u l=14u b=0
XR1B_29 R1B_28 R1B_29 VSS rppd w=0.5u l=14u b=0
XR1B_30 R1B_29 R1B_30 VSS rppd w=0.5u l=14u b=0
XR1B_31 R1B_30 R1B_31 VSS rppd w=0.5u l=14u b=0
XR1B_32 R1B_31 VSS VSS rppd w=0.5u l=14u b=0
.ends
.subckt keel_core A B QB VSS
Xbjt A QB VSS keel_bjt
Xres A QB VSS B keel_res
.ends
.subckt keel_mirror VDD G VCP A B OUT T0 T1 T2 T3 T4
XMA sa G VDD VDD sg13_hv_pmos w=16.38u l=4u ng=42
XMCA A VCP sa VDD sg13_hv_pmos w=16.38u l=1u ng=42
XMB sb G VDD VDD sg13_hv_pmos w=15.21u l=4u ng=39
XMCB B VCP sb VDD sg13_hv_pmos w=15.21u l=1u ng=39
XMF sf G VDD VDD sg13_hv_pmos w=23.01u l=4u ng=59
XMCF OUT VCP sf sf sg13_hv_pmos w=4u l=0.6u ng=1
XMT0 st0 G VDD VDD sg13_hv_pmos w=0.39u l=4u ng=1
XMCT0 T0 VCP st0 VDD sg13_hv_pmos w=0.39u l=1u ng=1
XMT1 st1 G VDD VDD sg13_hv_pmos w=0.78u l=4u ng=2
XMCT1 T1 VCP st1 VDD sg13_hv_pmos w=0.78u l=1u ng=2
XMT2 st2 G VDD VDD sg13_hv_pmos w=1.56u l=4u ng=4
XMCT2 T2 VCP st2 VDD sg13_hv_pmos w=1.56u l=1u ng=4
XMT3 st3 G VDD VDD sg13_hv_pmos w=3.12u l=4u ng=8
XMCT3 T3 VCP st3 VDD sg13_hv_pmos w=3.12u l=1u ng=8
XMT4 st4 G VDD VDD sg13_hv_pmos w=6.24u l=4u ng=16
XMCT4 T4 VCP st4 VDD sg13_hv_pmos w=6.24u l=1u ng=16
.ends
.subckt keel_amp VDD VSS G INP INN VBN VCN VCP
XMT tail G VDD VDD sg13_hv_pmos w=6.24u l=4u ng=16
XMP1 f1 INP tail tail sg13_hv_pmos w=33.4u l=2u ng=8
XMP2 f2 INN tail tail sg13_hv_pmos w=33.4u l=2u ng=8
XMN1_1 f1 VBN mn1_1 VSS sg13_hv_nmos w=15.32u l=8u ng=4
XMN1_2 mn1_1 VBN VSS VSS sg13_hv_nmos w=15.32u l=8u ng=4
XMN2_1 f2 VBN mn2_1 VSS sg13_hv_nmos w=15.32u l=8u ng=4
XMN2_2 mn2_1 VBN VSS VSS sg13_hv_nmos w=15.32u l=8u ng=4
XMNC1 d1 VCN f1 VSS sg13_hv_nmos w=2.28u l=1u ng=1
XMNC2 G VCN f2 VSS sg13_hv_nmos w=2.28u l=1u ng=1
XML1 l1 d1 VDD VDD sg13_hv_pmos w=3.16u l=4u ng=8
XML2 l2 d1 VDD VDD sg13_hv_pmos w=3.16u l=4u ng=8
XMLC1 d1 VCP l1 VDD sg13_hv_pmos w=3.12u l=1u ng=8
XMLC2 G VCP l2 VDD sg13_hv_pmos w=3.12u l=1u ng=8
.ends
.subckt keel_bias VDD VSS G VBN VCN VCP
XMBN VBN G VDD VDD sg13_hv_pmos w=1.56u l=4u ng=4
XMNB_1 VBN VBN mnb_1 VSS sg13_hv_nmos w=3.83u l=8u ng=1
XMNB_2 mnb_1 VBN VSS VSS sg13_hv_nmos w=3.83u l=8u ng=1
XMBC VCN G VDD VDD sg13_hv_pmos w=1.56u l=4u ng=4
XMNCN_1 VCN VCN mncn_1 VSS sg13_hv_nmos w=0.58u l=8u ng=1
XMNCN_2 mncn_1 VCN VSS VSS sg13_hv_nmos w=0.58u l=8u ng=1
XMPCP VCP VCP VDD VDD sg13_hv_pmos w=0.38u l=4u ng=1
XMNCP_1 VCP VBN mncp_1 VSS sg13_hv_nmos w=3.83u l=8u ng=1
XMNCP_2 mncp_1 VBN VSS VSS sg13_hv_nmos w=3.83u l=8u ng=1
.ends
.subckt keel_trim VDD VSS OUT T0 T1 T2 T3 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XMIP0 TRIMB0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN0 TRIMB0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMSO0 OUT TRIMB0 T0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMSD0 VSS TRIM0 T0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIP1 TRIMB1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN1 TRIMB1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMSO1 OUT TRIMB1 T1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMSD1 VSS TRIM1 T1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIP2 TRIMB2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN2 TRIMB2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMSO2 OUT TRIMB2 T2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMSD2 VSS TRIM2 T2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIP3 TRIMB3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN3 TRIMB3 TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMSO3 OUT TRIMB3 T3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMSD3 VSS TRIM3 T3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIP4 TRIMB4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN4 TRIMB4 TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMSO4 OUT TRIMB4 T4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMSD4 VSS TRIM4 T4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends
.subckt keel_startup VDD VSS G PULLG
XMS sense G VDD VDD sg13_hv_pmos w=3.12u l=4u ng=8
XMD sense sense src VSS sg13_hv_nmos w=5.72u l=2u ng=1
XRS_1 src RS_1 VSS rppd w=0.5u l=14u b=0
XRS_2 RS_1 RS_2 VSS rppd w=0.5u l=14u b=0
XRS_3 RS_2 RS_3 VSS rppd w=0.5u l=14u b=0
XRS_4 RS_3 RS_4 VSS rppd w=0.5u l=14u b=0
XRS_5 RS_4 RS_5 VSS rppd w=0.5u l=14u b=0
XRS_6 RS_5 RS_6 VSS rppd w=0.5u l=14u b=0
XRS_7 RS_6 RS_7 VSS rppd w=0.5u l=14u b=0
XRS_8 RS_7 RS_8 VSS rppd w=0.5u l=14u b=0
XRS_9 RS_8 RS_9 VSS rppd w=0.5u l=14u b=0
XRS_10 RS_9 RS_10 VSS rppd w=0.5u l=14u b=0
XRS_11 RS_10 RS_11 VSS rppd w=0.5u l=14u b=0
XRS_12 RS_11 RS_12 VSS rppd w=0.5u l=14u b=0
XRS_13 RS_12 RS_13 VSS rppd w=0.5u l=14u b=0
XRS_14 RS_13 RS_14 VSS rppd w=0.5u l=14u b=0
XRS_15 RS_14 RS_15 VSS rppd w=0.5u l=14u b=0
XRS_16 RS_15 RS_16 VSS rppd w=0.5u l=14u b=0
XRS_17 RS_16 RS_17 VSS rppd w=0.5u l=14u b=0
XRS_18 RS_17 RS_18 VSS rppd w=0.5u l=14u b=0
XRS_19 RS_18 RS_19 VSS rppd w=0.5u l=14u b=0
XRS_20 RS_19 RS_20 VSS rppd w=0.5u l=14u b=0
XRS_21 RS_20 RS_21 VSS rppd w=0.5u l=14u b=0
XRS_22 RS_21 RS_22 VSS rppd w=0.5u l=14u b=0
XRS_23 RS_22 VSS VSS rppd w=0.5u l=14u b=0
XMN PULLG sense VSS VSS sg13_hv_nmos w=3.92u l=2u ng=1
XML_1 PULLG VSS ml_1 VDD sg13_hv_pmos w=0.3u l=8u ng=1
XML_2 ml_1 VSS ml_2 VDD sg13_hv_pmos w=0.3u l=8u ng=1
XML_3 ml_2 VSS VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1
XMP_1 G PULLG mp_1 VSS sg13_hv_nmos w=1u l=8u ng=1
XMP_2 mp_1 PULLG VSS VSS sg13_hv_nmos w=1u l=8u ng=1
.ends
.subckt keel_iref VDD VSS OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xcore A B QB VSS keel_core
Xmirror VDD G VCP A B OUT T0 T1 T2 T3 T4 keel_mirror
Xamp VDD VSS G B A VBN VCN VCP keel_amp
Xbias VDD VSS G VBN VCN VCP keel_bias
Xtrim VDD VSS OUT T0 T1 T2 T3 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 keel_trim
Xstartup VDD VSS G PULLG keel_startup
XCG G VDD cap_cmim w=63.2u l=63.2u
.ends
