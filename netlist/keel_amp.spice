* keel_amp, written by power_keel.netlist.amp from design/sizing.json; do not edit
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
