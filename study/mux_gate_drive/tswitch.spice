* Test mux channel, two transmission gates in series with the middle node held while the channel is off,
* driven between 0 and 1.2 V by an inverter pair from SEL

.subckt tswitch_gnd SEL IN OUT VDD VSS n_width=28u p_width=48u n_fingers=14 p_fingers=24

* select drive
XDN1 SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP1 SELB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDN2 SELD SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP2 SELD SELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* input gate
XN1 IN SELD MID VSS sg13_lv_nmos w={n_width} l=0.13u ng={n_fingers}
XP1 IN SELB MID VDD sg13_lv_pmos w={p_width} l=0.13u ng={p_fingers}

* output gate
XN2 MID SELD OUT VSS sg13_lv_nmos w={n_width} l=0.13u ng={n_fingers}
XP2 MID SELB OUT VDD sg13_lv_pmos w={p_width} l=0.13u ng={p_fingers}

* middle node to VSS while off
XNS MID SELB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends tswitch_gnd

.subckt tswitch_mid SEL IN OUT VDD VSS n_width=28u p_width=48u n_fingers=14 p_fingers=24

* select drive
XDN1 SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP1 SELB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDN2 SELD SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDP2 SELD SELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* input gate
XN1 IN SELD MID VSS sg13_lv_nmos w={n_width} l=0.13u ng={n_fingers}
XP1 IN SELB MID VDD sg13_lv_pmos w={p_width} l=0.13u ng={p_fingers}

* output gate
XN2 MID SELD OUT VSS sg13_lv_nmos w={n_width} l=0.13u ng={n_fingers}
XP2 MID SELB OUT VDD sg13_lv_pmos w={p_width} l=0.13u ng={p_fingers}

* half-supply divider
* Each PMOS sits in its own n-well tied to its source, so that the two stand at the same bias and HALF rests at
* VDD/2 at every corner and temperature until the switch leakage loads it.
XPU HALF HALF VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPL VSS VSS HALF HALF sg13_lv_pmos w=0.3u l=2u ng=1

* middle node to HALF while off
XNS MID SELB HALF VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends tswitch_mid
