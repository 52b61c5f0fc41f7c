* OP ring: an enable stage and four two-high stacked inverters, NMOS 0.23/0.13 um, PMOS 0.35/0.21 um
* LEAD, the third stage's output two stages before OUT, is also the sensor's tap

.subckt ring_op ENABLE OUT LEAD VRING VSS

* enable stage: the NMOS next to VSS and one more PMOS on the gated Enable
XN1A n1 OUT x1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XN1B x1 ENABLE VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XP1A n1 OUT y1 VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP1B y1 OUT VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP1E n1 ENABLE VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1

* stacked inverters
XN2A n2 n1 x2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XN2B x2 n1 VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XP2A n2 n1 y2 VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP2B y2 n1 VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XN3A LEAD n2 x3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XN3B x3 n2 VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XP3A LEAD n2 y3 VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP3B y3 n2 VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XN4A n4 LEAD x4 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XN4B x4 LEAD VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XP4A n4 LEAD y4 VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP4B y4 LEAD VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XN5A OUT n4 x5 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XN5B x5 n4 VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XP5A OUT n4 y5 VRING sg13_lv_pmos w=0.35u l=0.21u ng=1
XP5B y5 n4 VRING VRING sg13_lv_pmos w=0.35u l=0.21u ng=1

.ends ring_op
