* mixer_core, written by tile/netlist.tcl from cells/mixer_core.tcl
XM1 IFP LOP RFP VSS sg13_lv_nmos w=50u l=0.13u ng=10 m=1
XM2 IFN LON RFP VSS sg13_lv_nmos w=50u l=0.13u ng=10 m=1
XM4 IFN LOP RFN VSS sg13_lv_nmos w=50u l=0.13u ng=10 m=1
XM3 IFP LON RFN VSS sg13_lv_nmos w=50u l=0.13u ng=10 m=1
