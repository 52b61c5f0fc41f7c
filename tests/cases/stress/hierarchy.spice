* buffered inverter, two levels deep, the leaves defined after their use

.subckt hierarchy IN OUT VDD VSS
XDRIVE IN mid VDD VSS inverter
XLOAD mid OUT VDD VSS buffer
CLOAD OUT VSS 2f
.ends hierarchy

.subckt buffer A Y VDD VSS
X1 A n1 VDD VSS inverter
X2 n1 Y VDD VSS inverter  $ second stage
.ends buffer

.param wn=0.15u
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w = 0.3u l=0.13u ng=1
* the NMOS on two lines
XM Y A VSS VSS
+ sg13_lv_nmos w={wn} l=0.13u ng=1
.ends inverter
