* keel_mirror, written by power_keel.netlist.mirror from design/sizing.json; do not edit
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
