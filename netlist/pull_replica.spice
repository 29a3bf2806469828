* replica of the start-up's pull device for benches/startup.sp, written by power_keel.netlist.iref from design/sizing.json; do not edit
Xpull_1 pull_drain pull_gate pull_1 0 sg13_hv_nmos w=1u l=8u ng=1
Xpull_2 pull_1 pull_gate 0 0 sg13_hv_nmos w=1u l=8u ng=1
