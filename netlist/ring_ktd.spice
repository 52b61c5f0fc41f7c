* KTD ring: NAND2 with Enable, then six inverters, L 0.5 um, n5 two stages before OUT brought out as LEAD

.subckt ring_ktd ENABLE OUT LEAD VRING VSS

* nand2
XPA n1 ENABLE VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XPB n1 OUT VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XNA x ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XNB n1 OUT x VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* inverters
XP2 n2 n1 VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XP3 n3 n2 VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XP4 n4 n3 VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XP5 LEAD n4 VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN5 LEAD n4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XP6 n6 LEAD VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN6 n6 LEAD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XP7 OUT n6 VRING VRING sg13_lv_pmos w=0.3u l=0.5u ng=1
XN7 OUT n6 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

.ends ring_ktd
