* Attempt 4: cross-coupled pumps, one clock and its inverse on the plates, levels from a diode ladder's
* VDD/4 and 3VDD/4 nodes

.subckt inv A Y VDD VSS wn=0.15 wp=0.3 l=0.13
XP Y A VDD VDD sg13_lv_pmos w={wp*1e-6} l={l*1e-6} ng=1
XN Y A VSS VSS sg13_lv_nmos w={wn*1e-6} l={l*1e-6} ng=1
.ends inv

.subckt nand2 A B Y VDD VSS wn=0.3 wp=0.3 l=0.13
XPA Y A VDD VDD sg13_lv_pmos w={wp*1e-6} l={l*1e-6} ng=1
XPB Y B VDD VDD sg13_lv_pmos w={wp*1e-6} l={l*1e-6} ng=1
XNA Y A x VSS sg13_lv_nmos w={wn*1e-6} l={l*1e-6} ng=1
XNB x B VSS VSS sg13_lv_nmos w={wn*1e-6} l={l*1e-6} ng=1
.ends nand2

.subckt nor2 A B Y VDD VSS wn=0.15 wp=0.6 l=0.13
XPA x A VDD VDD sg13_lv_pmos w={wp*1e-6} l={l*1e-6} ng=1
XPB Y B x VDD sg13_lv_pmos w={wp*1e-6} l={l*1e-6} ng=1
XNA Y A VSS VSS sg13_lv_nmos w={wn*1e-6} l={l*1e-6} ng=1
XNB Y B VSS VSS sg13_lv_nmos w={wn*1e-6} l={l*1e-6} ng=1
.ends nor2

* ring oscillator started by EN
.subckt oscillator EN CK VDD VSS
X0 EN r5 r1 VDD VSS nand2 wn=0.15 wp=0.15 l=2
X1 r1 r2 VDD VSS inv wn=0.15 wp=0.15 l=2
X2 r2 r3 VDD VSS inv wn=0.15 wp=0.15 l=2
X3 r3 r4 VDD VSS inv wn=0.15 wp=0.15 l=2
X4 r4 r5 VDD VSS inv wn=0.15 wp=0.15 l=2
X5 r5 CK VDD VSS inv
.ends oscillator

* level shifter from VSS-VDD into VSS-VPOS
.subckt shift_up IN OUT OUTB VDD VPOS VSS
X0 IN inb VDD VSS inv
XNA OUTB IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNB OUT inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPA OUTB OUT VPOS VPOS sg13_lv_pmos w=0.15u l=0.3u ng=1
XPB OUT OUTB VPOS VPOS sg13_lv_pmos w=0.15u l=0.3u ng=1
.ends shift_up

* level shifter from VSS-VDD into VNEG-VDD
.subckt shift_down IN OUT OUTB VDD VNEG VSS
X0 IN inb VDD VSS inv
XPA OUTB IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPB OUT inb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNA OUTB OUT VNEG VNEG sg13_lv_nmos w=0.15u l=0.3u ng=1
XNB OUT OUTB VNEG VNEG sg13_lv_nmos w=0.15u l=0.3u ng=1
.ends shift_down

* cascoded gate driver, output between VNEG and VPOS
.subckt driver PU PD OUT VDD VPOS VNEG VSS
XP1 x PU VPOS VPOS sg13_lv_pmos w=0.6u l=0.13u ng=1
XP2 OUT VSS x x sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2 OUT VDD y y sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1 y PD VNEG VNEG sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends driver

* ladder of four equal PMOS, taps at VDD/4 and 3VDD/4, on while EN is high
.subckt ladder ENB V3 V4 VDD VSS
XH top ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP1 V3 V3 top top sg13_lv_pmos w=0.5u l=1u ng=1
XP2 v2 v2 V3 V3 sg13_lv_pmos w=0.5u l=1u ng=1
XP3 V4 V4 v2 v2 sg13_lv_pmos w=0.5u l=1u ng=1
XP4 VSS VSS V4 V4 sg13_lv_pmos w=0.5u l=1u ng=1
.ends ladder

* positive pump, two cross-coupled branches, top plates between V4 and VPOS
.subckt pump_up CKA CKB V4 VPOS VDD VSS
XDA CKA pa VDD VSS inv wn=1 wp=2
XDB CKB pb VDD VSS inv wn=1 wp=2
XCA pa ta pa pa sg13_lv_pmos w=8u l=4u ng=1
XCB pb tb pb pb sg13_lv_pmos w=8u l=4u ng=1
XNA ta tb V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB tb ta V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA ta tb VPOS VPOS sg13_lv_pmos w=1u l=0.13u ng=1
XPB tb ta VPOS VPOS sg13_lv_pmos w=1u l=0.13u ng=1
.ends pump_up

* negative pump, two cross-coupled branches, bottom plates between VNEG and V3
.subckt pump_down CKA CKB V3 VNEG VDD VSS
XDA CKA pa VDD VSS inv wn=1 wp=2
XDB CKB pb VDD VSS inv wn=1 wp=2
XCA pa qa pa pa sg13_lv_nmos w=8u l=4u ng=1
XCB pb qb pb pb sg13_lv_nmos w=8u l=4u ng=1
XPA qa qb V3 V3 sg13_lv_pmos w=1u l=0.13u ng=1
XPB qb qa V3 V3 sg13_lv_pmos w=1u l=0.13u ng=1
XNA qa qb VNEG VNEG sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB qb qa VNEG VNEG sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pump_down

.subckt channel OFF IN OUT VDD VPOS VNEG VSS
XU OFF U UB VDD VPOS VSS shift_up
XD OFF D DB VDD VNEG VSS shift_down
XGN U D GN VDD VPOS VNEG VSS driver
XGP UB DB GP VDD VPOS VNEG VSS driver
XSN OUT GN IN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSP OUT GP IN VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends channel

.subckt test_mux EN SEL IN_KTD IN_OP OUT VDD VSS
XENB EN ENB VDD VSS inv
XOSC EN CK VDD VSS oscillator
XCKA CK CKA VDD VSS inv wn=0.3 wp=0.6
XCKB CKA CKB VDD VSS inv wn=0.3 wp=0.6
XLAD ENB V3 V4 VDD VSS ladder
XUP CKA CKB V4 VPOS VDD VSS pump_up
XDN CKA CKB V3 VNEG VDD VSS pump_down

* reservoirs
XRP VDD VPOS VDD VDD sg13_lv_pmos w=10u l=10u ng=1
XRN VSS VNEG VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* clamps while EN is low
XLE EN ENP ENPB VDD VPOS VSS shift_up
XLF ENB ENN ENNB VDD VNEG VSS shift_down
XKP VPOS ENP VDD VPOS sg13_lv_pmos w=1u l=0.13u ng=1
XKN VNEG ENN VSS VNEG sg13_lv_nmos w=1u l=0.13u ng=1

* decoder
XSELB SEL SELB VDD VSS inv
XDK EN SELB OFF_KTD VDD VSS nand2
XDO EN SEL OFF_OP VDD VSS nand2
XKTD OFF_KTD IN_KTD OUT VDD VPOS VNEG VSS channel
XOP OFF_OP IN_OP OUT VDD VPOS VNEG VSS channel
.ends test_mux

