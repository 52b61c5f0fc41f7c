* Test mux: one transmission gate per input, gates driven between VNEG and VPOS, which a switched-capacitor
* divider and two charge pumps make from VDD while EN is high

.subckt mux_inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends mux_inverter

.subckt mux_inverter_slow A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends mux_inverter_slow

.subckt mux_inverter_long A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1
.ends mux_inverter_long

.subckt mux_inverter_plate A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends mux_inverter_plate

.subckt mux_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA Y A x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNB x B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends mux_nand2

.subckt mux_nand2_long A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1
XNA Y A x VSS sg13_lv_nmos w=0.3u l=3u ng=1
XNB x B VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1
.ends mux_nand2_long

.subckt mux_nor2 A B Y VDD VSS
XPA x A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB Y B x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends mux_nor2

* five-stage ring of long devices, started by EN
.subckt mux_oscillator EN CK VDD VSS
X0 EN r5 r1 VDD VSS mux_nand2_long
X1 r1 r2 VDD VSS mux_inverter_long
X2 r2 r3 VDD VSS mux_inverter_long
X3 r3 r4 VDD VSS mux_inverter_long
X4 r4 r5 VDD VSS mux_inverter_long
X5 r5 CK VDD VSS mux_inverter
.ends mux_oscillator

* phases A and B high in turn, apart by the delay of four inverters
.subckt mux_phases CK A B VDD VSS
X0 CK ckb VDD VSS mux_inverter
X1 CK d1 VDD VSS mux_inverter_slow
X2 d1 d2 VDD VSS mux_inverter_slow
X3 d2 d3 VDD VSS mux_inverter_slow
X4 d3 ckd VDD VSS mux_inverter_slow
X5 ckd ckdb VDD VSS mux_inverter
X6 ckb ckdb a0 VDD VSS mux_nor2
X7 CK ckd b0 VDD VSS mux_nor2
X8 a0 a1 VDD VSS mux_inverter
X9 a1 A VDD VSS mux_inverter
X10 b0 b1 VDD VSS mux_inverter
X11 b1 B VDD VSS mux_inverter
.ends mux_phases

* switched-capacitor divider, V2 = VDD/2, V4 = V2/2 and V3 = (VDD + V2)/2
.subckt mux_divider A B AB BB V2 V3 V4 VDD VSS

* V2 from VDD and VSS
XS21 x2 AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS22N x2 B V2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS22P x2 BB V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS23N y2 A V2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS23P y2 AB V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS24 y2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF2 y2 x2 y2 y2 sg13_lv_pmos w=6u l=3u ng=1

* V4 from V2 and VSS
XS41N x4 A V2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS41P x4 AB V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS42 x4 B V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS43 y4 A V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS44 y4 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF4 y4 x4 y4 y4 sg13_lv_pmos w=6u l=3u ng=1

* V3 from VDD and V2
XS31 x3 AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS32 x3 BB V3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS33 y3 AB V3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS34N y3 B V2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS34P y3 BB V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XF3 y3 x3 y3 y3 sg13_lv_pmos w=6u l=3u ng=1

* bypass
XC2 VSS V2 VSS VSS sg13_lv_nmos w=3u l=3u ng=1
XC4 VDD V4 VDD VDD sg13_lv_pmos w=3u l=3u ng=1
XC3 VSS V3 VSS VSS sg13_lv_nmos w=3u l=3u ng=1

* The ladder holds the levels near their values while the clock is stopped, so that the pumps start from them and
* VPOS and VNEG never pass their settled levels.
XK1 V3 V3 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XK2 V2 V2 V3 V3 sg13_lv_pmos w=0.15u l=2u ng=1
XK3 V4 V4 V2 V2 sg13_lv_pmos w=0.15u l=2u ng=1
XK4 VSS VSS V4 V4 sg13_lv_pmos w=0.15u l=2u ng=1
.ends mux_divider

* positive pump, both bottom plates high between the phases, top plates between V4 and VPOS
.subckt mux_pump_up A B AD BD V4 VPOS VDD VSS
XDA B pa VDD VSS mux_inverter_plate
XDB A pb VDD VSS mux_inverter_plate
XCA pa ta pa pa sg13_lv_pmos w=12u l=6u ng=1
XCB pb tb pb pb sg13_lv_pmos w=12u l=6u ng=1
XNA ta BD V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB tb AD V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA ta tb VPOS VPOS sg13_lv_pmos w=1u l=0.13u ng=1
XPB tb ta VPOS VPOS sg13_lv_pmos w=1u l=0.13u ng=1
.ends mux_pump_up

* negative pump, both top plates low between the phases, bottom plates between VNEG and V3
.subckt mux_pump_down A B AD BD V3 VNEG VDD VSS
XIA A ab VDD VSS mux_inverter
XIB B bb VDD VSS mux_inverter
XDA ab pa VDD VSS mux_inverter_plate
XDB bb pb VDD VSS mux_inverter_plate
XGA AD gab VDD VSS mux_inverter
XGB BD gbb VDD VSS mux_inverter
XCA pa qa pa pa sg13_lv_nmos w=12u l=6u ng=1
XCB pb qb pb pb sg13_lv_nmos w=12u l=6u ng=1
XPA qa gab V3 V3 sg13_lv_pmos w=1u l=0.13u ng=1
XPB qb gbb V3 V3 sg13_lv_pmos w=1u l=0.13u ng=1
XNA qa qb VNEG VNEG sg13_lv_nmos w=0.3u l=0.13u ng=1
XNB qb qa VNEG VNEG sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends mux_pump_down

* level shifter from VSS-VDD into VSS-VPOS
.subckt mux_shift_up IN OUT OUTB VDD VPOS VSS
X0 IN inb VDD VSS mux_inverter
XNA OUTB IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNB OUT inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPA OUTB OUT VPOS VPOS sg13_lv_pmos w=0.15u l=0.13u ng=1
XPB OUT OUTB VPOS VPOS sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends mux_shift_up

* level shifter from VSS-VDD into VNEG-VDD
.subckt mux_shift_down IN OUT OUTB VDD VNEG VSS
X0 IN inb VDD VSS mux_inverter
XPA OUTB IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPB OUT inb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNA OUTB OUT VNEG VNEG sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB OUT OUTB VNEG VNEG sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends mux_shift_down

* Each cascode device sits in its own well with its body on its source, so that no device of the driver sees the
* whole swing from VNEG to VPOS.
.subckt mux_driver PU PD OUT VDD VPOS VNEG VSS
XP1 x PU VPOS VPOS sg13_lv_pmos w=0.6u l=0.13u ng=1
XP2 OUT VSS x x sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2 OUT VDD y y sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1 y PD VNEG VNEG sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends mux_driver

* one channel, off while OFF is high
.subckt mux_channel OFF IN OUT VDD VPOS VNEG VSS
XU OFF u ub VDD VPOS VSS mux_shift_up
XD OFF d db VDD VNEG VSS mux_shift_down
XGN u d gn VDD VPOS VNEG VSS mux_driver
XGP ub db gp VDD VPOS VNEG VSS mux_driver
XSN OUT gn IN VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XSP OUT gp IN VDD sg13_lv_pmos w=1.44u l=0.13u ng=2
.ends mux_channel

.subckt test_mux EN SEL IN_KTD IN_OP OUT VDD VSS

* clock
XENB EN enb VDD VSS mux_inverter
XOSC EN ck VDD VSS mux_oscillator
XPH ck a b VDD VSS mux_phases
XAD1 a ad1 VDD VSS mux_inverter
XAD2 ad1 ad VDD VSS mux_inverter
XBD1 b bd1 VDD VSS mux_inverter
XBD2 bd1 bd VDD VSS mux_inverter
XAB a ab VDD VSS mux_inverter
XBB b bb VDD VSS mux_inverter

* levels
XDIV a b ab bb v2 v3 v4 VDD VSS mux_divider
XUP a b ad bd v4 vpos VDD VSS mux_pump_up
XDN a b ad bd v3 vneg VDD VSS mux_pump_down
XRP VDD vpos VDD VDD sg13_lv_pmos w=10u l=10u ng=1
XRN VSS vneg VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* clamps while EN is low
XLE EN enp enpb VDD vpos VSS mux_shift_up
XLF enb enn ennb VDD vneg VSS mux_shift_down
XKP vpos enp VDD vpos sg13_lv_pmos w=0.3u l=0.13u ng=1
XKN vneg enn VSS vneg sg13_lv_nmos w=0.3u l=0.13u ng=1

* decoder and channels
XSELB SEL selb VDD VSS mux_inverter
XDK EN selb off_ktd VDD VSS mux_nand2
XDO EN SEL off_op VDD VSS mux_nand2
XKTD off_ktd IN_KTD OUT VDD vpos vneg VSS mux_channel
XOP off_op IN_OP OUT VDD vpos vneg VSS mux_channel
.ends test_mux
