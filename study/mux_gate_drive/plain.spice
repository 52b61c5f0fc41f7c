* Test mux channel, plain transmission gate driven between 0 and 1.2 V by an inverter pair from SEL

.subckt plain_gate SEL IN OUT VDD VSS n_width=14u p_width=24u n_fingers=7 p_fingers=12

* select drive
XDN1 SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP1 SELB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDN2 SELD SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP2 SELD SELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* transmission gate
XN IN SELD OUT VSS sg13_lv_nmos w={n_width} l=0.13u ng={n_fingers}
XP IN SELB OUT VDD sg13_lv_pmos w={p_width} l=0.13u ng={p_fingers}

.ends plain_gate
