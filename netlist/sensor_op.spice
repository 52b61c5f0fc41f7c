* OP component sensor: enable correction, ring_op tapped at LEAD, tap buffer, stopped-ring gate, prescaler

.include ring_op.spice

.subckt sensor_op_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_op_inv

* the ring's own stage, so that a chain of these tracks the ring's stage delay
.subckt sensor_op_stack_ring A Y VDD VSS
XNA Y A na VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XNB na A VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1
XPA Y A pa VDD sg13_lv_pmos w=0.35u l=0.21u ng=1
XPB pa A VDD VDD sg13_lv_pmos w=0.35u l=0.21u ng=1
.ends sensor_op_stack_ring

.subckt sensor_op_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB Y B na VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_op_nand2

.subckt sensor_op_nor2 A B Y VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB Y B pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_op_nor2

* passes A to B while EN is high and ENB low
.subckt sensor_op_tgate A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP A ENB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends sensor_op_tgate

* drives Y with the inverse of A while EN is high and ENB low
.subckt sensor_op_cinv A Y EN ENB VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPE Y ENB pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNE Y EN na VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sensor_op_cinv

* static toggle stage: Q toggles on each falling edge of CK, CLR high and CLRB low force Q low
* The master clears high and the slave low, so that both latches agree when clear lets go.
.subckt sensor_op_toggle CK CLR CLRB Q VDD VSS
XCKB CK ckb VDD VSS sensor_op_inv
XMPASS qb mx CK ckb VDD VSS sensor_op_tgate
XMNAND mx CLRB my VDD VSS sensor_op_nand2
XMKEEP my mx ckb CK VDD VSS sensor_op_cinv
XSPASS my sx ckb CK VDD VSS sensor_op_tgate
XSNOR sx CLR Q VDD VSS sensor_op_nor2
XSKEEP Q sx CK ckb VDD VSS sensor_op_cinv
XQB Q qb VDD VSS sensor_op_inv
.ends sensor_op_toggle

* The first prescaler stage and the clock path that drives it are larger, so that the stage toggles at 1.2 times
* the fastest extracted ring frequency.
.subckt sensor_op_first_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sensor_op_first_inv

.subckt sensor_op_first_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNB Y B na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sensor_op_first_nand2

.subckt sensor_op_first_nor2 A B Y VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPB Y B pa VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNA Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sensor_op_first_nor2

.subckt sensor_op_first_tgate A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP A ENB B VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends sensor_op_first_tgate

.subckt sensor_op_first_cinv A Y EN ENB VDD VSS
XPA pa A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPE Y ENB pa VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNE Y EN na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNA na A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sensor_op_first_cinv

.subckt sensor_op_first_toggle CK CLR CLRB Q VDD VSS
XCKB CK ckb VDD VSS sensor_op_first_inv
XMPASS qb mx CK ckb VDD VSS sensor_op_first_tgate
XMNAND mx CLRB my VDD VSS sensor_op_first_nand2
XMKEEP my mx ckb CK VDD VSS sensor_op_first_cinv
XSPASS my sx ckb CK VDD VSS sensor_op_first_tgate
XSNOR sx CLR Q VDD VSS sensor_op_first_nor2
XSKEEP Q sx CK ckb VDD VSS sensor_op_first_cinv
XQB Q qb VDD VSS sensor_op_first_inv
.ends sensor_op_first_toggle

.subckt sensor_op ENABLE CLEAR RESET Q0 Q1 Q2 Q3 VRING VCOUNT VSS

* enable buffer and enable-correction latch on the ring pin, the latch clocked from LEAD
XENB ENABLE enb VRING VSS sensor_op_inv
XLPASS enb lx t tb VRING VSS sensor_op_tgate
XLINV lx q VRING VSS sensor_op_inv
XLKEEP q lx tb t VRING VSS sensor_op_cinv
XLT q lead t VRING VSS sensor_op_nand2
XLTB t tb VRING VSS sensor_op_inv

* ring
XRING q OUT lead VRING VSS ring_op

* tap buffer on LEAD, its first inverter the only tap load, its last two beside the first prescaler stage
XTAP1 lead tap1 VCOUNT VSS sensor_op_inv
XTAP2 tap1 tap2 VCOUNT VSS sensor_op_inv
XTAP3 tap2 tap3 VCOUNT VSS sensor_op_inv
XTAP4 tap3 tap4 VCOUNT VSS sensor_op_first_inv
XTAP5 tap4 tap VCOUNT VSS sensor_op_first_inv

* stopped-ring signal: the ring at rest, q low and LEAD high, and still at rest six ring stage delays later
XREST q tap1 rest VCOUNT VSS sensor_op_nor2
XD1 rest d1 VCOUNT VSS sensor_op_stack_ring
XD2 d1 d2 VCOUNT VSS sensor_op_stack_ring
XD3 d2 d3 VCOUNT VSS sensor_op_stack_ring
XD4 d3 d4 VCOUNT VSS sensor_op_stack_ring
XD5 d4 d5 VCOUNT VSS sensor_op_stack_ring
XD6 d5 d6 VCOUNT VSS sensor_op_stack_ring
XOPEN rest d6 open VCOUNT VSS sensor_op_nand2
XSTOP open stop VCOUNT VSS sensor_op_inv

* counter-input gate, reset device and grounded-gate NMOS
XGATE tap ck open stop VCOUNT VSS sensor_op_first_tgate
XRESET ck stop VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XHOLD ck VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* clear from Clear or Reset
XCLRN CLEAR RESET clrb VCOUNT VSS sensor_op_nor2
XCLR clrb clr VCOUNT VSS sensor_op_inv

* prescaler, each stage on the falling edge of the bit below
XT0 ck clr clrb Q0 VCOUNT VSS sensor_op_first_toggle
XT1 Q0 clr clrb Q1 VCOUNT VSS sensor_op_toggle
XT2 Q1 clr clrb Q2 VCOUNT VSS sensor_op_toggle
XT3 Q2 clr clrb Q3 VCOUNT VSS sensor_op_toggle

.ends sensor_op
