* two NMOS, the one with the smaller stress first
.subckt pair A B VSS
XLOW B B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHIGH A A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends pair
