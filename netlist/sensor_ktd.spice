* KTD component sensor: enable correction, ring_ktd tapped at OUT, tap buffer, stopped-ring gate, prescaler

.include ring_ktd.spice

.subckt sensor_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_inv

* the ring's own stage, so that a chain of these tracks the ring's stage delay
.subckt sensor_inv_ring A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends sensor_inv_ring

.subckt sensor_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB Y B na VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_nand2

.subckt sensor_nor2 A B Y VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB Y B pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_nor2

* passes A to B while EN is high and ENB low
.subckt sensor_tgate A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP A ENB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends sensor_tgate

* drives Y with the inverse of A while EN is high and ENB low
.subckt sensor_cinv A Y EN ENB VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPE Y ENB pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNE Y EN na VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_cinv

* static toggle stage: Q toggles on each falling edge of CK, CLR high and CLRB low force Q low
* The master clears high and the slave low, so that both latches agree when clear lets go.
.subckt sensor_toggle CK CLR CLRB Q VDD VSS
XCKB CK ckb VDD VSS sensor_inv
XMPASS qb mx CK ckb VDD VSS sensor_tgate
XMNAND mx CLRB my VDD VSS sensor_nand2
XMKEEP my mx ckb CK VDD VSS sensor_cinv
XSPASS my sx ckb CK VDD VSS sensor_tgate
XSNOR sx CLR Q VDD VSS sensor_nor2
XSKEEP Q sx CK ckb VDD VSS sensor_cinv
XQB Q qb VDD VSS sensor_inv
.ends sensor_toggle

.subckt sensor_ktd ENABLE CLEAR RESET Q0 Q1 Q2 Q3 VRING VCOUNT VSS

* enable buffer and enable-correction latch on the ring pin, the latch clocked from LEAD
XENB ENABLE enb VRING VSS sensor_inv
XLPASS enb lx t tb VRING VSS sensor_tgate
XLINV lx q VRING VSS sensor_inv
XLKEEP q lx tb t VRING VSS sensor_cinv
XLT q lead t VRING VSS sensor_nand2
XLTB t tb VRING VSS sensor_inv

* ring
XRING q OUT lead VRING VSS ring_ktd

* tap buffer, its first inverter the only tap load
XTAP1 OUT tap1 VCOUNT VSS sensor_inv
XTAP2 tap1 tap2 VCOUNT VSS sensor_inv
XTAP3 tap2 tap VCOUNT VSS sensor_inv

* stopped-ring signal: the ring at rest, q low and OUT high, and still at rest six ring stage delays later
XREST q tap1 rest VCOUNT VSS sensor_nor2
XD1 rest d1 VCOUNT VSS sensor_inv_ring
XD2 d1 d2 VCOUNT VSS sensor_inv_ring
XD3 d2 d3 VCOUNT VSS sensor_inv_ring
XD4 d3 d4 VCOUNT VSS sensor_inv_ring
XD5 d4 d5 VCOUNT VSS sensor_inv_ring
XD6 d5 d6 VCOUNT VSS sensor_inv_ring
XOPEN rest d6 open VCOUNT VSS sensor_nand2
XSTOP open stop VCOUNT VSS sensor_inv

* counter-input gate, reset device and grounded-gate NMOS
XGATE tap ck open stop VCOUNT VSS sensor_tgate
XRESET ck stop VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHOLD ck VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* clear from Clear or Reset
XCLRN CLEAR RESET clrb VCOUNT VSS sensor_nor2
XCLR clrb clr VCOUNT VSS sensor_inv

* prescaler, each stage on the falling edge of the bit below
XT0 ck clr clrb Q0 VCOUNT VSS sensor_toggle
XT1 Q0 clr clrb Q1 VCOUNT VSS sensor_toggle
XT2 Q1 clr clrb Q2 VCOUNT VSS sensor_toggle
XT3 Q2 clr clrb Q3 VCOUNT VSS sensor_toggle

.ends sensor_ktd
