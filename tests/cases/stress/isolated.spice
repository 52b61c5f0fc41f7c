* pull-down in an isolated p-well, and a pull-up on its own n-well
.subckt isolated GATE OUT VNEG VNW
XN OUT GATE VNEG VNEG sg13_lv_nmos w=0.15u l=0.13u ng=1
XP OUT GATE VNW VNW sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends isolated
