* keel_bias, written by power_keel.netlist.bias from design/sizing.json; do not edit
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
