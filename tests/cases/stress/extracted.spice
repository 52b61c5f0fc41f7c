* two inverters in a row, flat as an extraction writes them
.subckt extracted IN OUT VDD VSS
X0 x1_n__t0 IN VDD__t1 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 x1_n IN VSS__t0 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X2 OUT x1_n VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u
+ w=0.3u l=0.13u pre_layout=0
X3 OUT x1_n VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
R0 x1_n x1_n__t0 12.5
R1 VDD VDD__t1 3.1
R2 VSS VSS__t0 2.7
C0 x1_n VSS 0.41f
C1 OUT 0 0.38f
D0 VSS VDD dantenna l=0.48u w=0.48u
.ends extracted
