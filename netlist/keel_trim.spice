* keel_trim, written by power_keel.netlist.trim from design/sizing.json; do not edit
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
