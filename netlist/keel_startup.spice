* keel_startup, written by power_keel.netlist.startup from design/sizing.json; do not edit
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
