* tgate_wn150_wp150_l130_f1 with its gate ports EN and ENB swapped, which LVS must reject

.subckt tgate_wn150_wp150_l130_f1 A B EN ENB VNW VSUB
XN A ENB B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
XP A EN B VNW sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends tgate_wn150_wp150_l130_f1
