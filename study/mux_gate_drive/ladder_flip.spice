* Attempt 3: levels flipped and lifted from a diode ladder's VDD/4 node by pumps whose switches take
* level-shifted clock phases (the drive as first proposed and reviewed)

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

* two non-overlapping phases, active high
.subckt phases CK PA PB VDD VSS
X0 CK ckb VDD VSS inv
X1 CK bd PA0 VDD VSS nor2
X2 ckb ad PB0 VDD VSS nor2
X3 PA0 a1 VDD VSS inv l=0.5
X4 a1 a2 VDD VSS inv l=0.5
X5 a2 a3 VDD VSS inv l=0.5
X6 a3 ad VDD VSS inv l=0.5
X7 PB0 b1 VDD VSS inv l=0.5
X8 b1 b2 VDD VSS inv l=0.5
X9 b2 b3 VDD VSS inv l=0.5
X10 b3 bd VDD VSS inv l=0.5
X11 PA0 pa1 VDD VSS inv
X12 pa1 PA VDD VSS inv
X13 PB0 pb1 VDD VSS inv
X14 pb1 PB VDD VSS inv
.ends phases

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

* VDD/4 ladder
.subckt ladder V4 VDD VSS
XP1 v1 v1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP2 v2 v2 v1 v1 sg13_lv_pmos w=0.15u l=2u ng=1
XP3 V4 V4 v2 v2 sg13_lv_pmos w=0.15u l=2u ng=1
XP4 VSS VSS V4 V4 sg13_lv_pmos w=0.15u l=2u ng=1
XC VDD V4 VDD VDD sg13_lv_pmos w=4u l=4u ng=1
.ends ladder

.subckt test_mux EN SEL IN_KTD IN_OP OUT VDD VSS
* clock
XOSC EN CK VDD VSS oscillator
XPH CK PA PB VDD VSS phases
XINVA PA PAB VDD VSS inv
XINVB PB PBB VDD VSS inv
XENB EN ENB VDD VSS inv
XLSA PA PAN PANB VDD VNEG VSS shift_down
XLSB PB PBN PBNB VDD VNEG VSS shift_down
XLSP PB PBP PBPB VDD VPOS VSS shift_up
XLSE ENB ENN ENNB VDD VNEG VSS shift_down
XLSF EN ENP ENPB VDD VPOS VSS shift_up

* keepers while EN is low
XKN VNEG ENN VSS VNEG sg13_lv_nmos w=0.3u l=0.13u ng=1
XKP VPOS ENP VDD VPOS sg13_lv_pmos w=0.3u l=0.13u ng=1

XLAD V4 VDD VSS ladder

* negative pump
XS1 V4 PA NT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3 NT PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2 VSS PAN NB VNEG sg13_lv_nmos w=0.5u l=0.13u ng=1
XS4 VNEG PBN NB VNEG sg13_lv_nmos w=0.5u l=0.13u ng=1
XCFN NT NB NT NT sg13_lv_nmos w=4u l=4u ng=1
XCRN VSS VNEG VSS VSS sg13_lv_nmos w=8u l=8u ng=1

* positive pump
XS5 PT PA V4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS6 PB2 PA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS7 PB2 PBB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS8 PT PBP VPOS VPOS sg13_lv_pmos w=1u l=0.13u ng=1
XCFP PB2 PT PB2 PB2 sg13_lv_pmos w=4u l=4u ng=1
XCRP VDD VPOS VDD VDD sg13_lv_pmos w=8u l=8u ng=1

* decoder
XSELB SEL SELB VDD VSS inv
XDK EN SELB OFF_KTD VDD VSS nand2
XDO EN SEL OFF_OP VDD VSS nand2

* KTD channel
XUK OFF_KTD UK UKB VDD VPOS VSS shift_up
XDNK OFF_KTD DK DKB VDD VNEG VSS shift_down
XGNK UK DK GN_KTD VDD VPOS VNEG VSS driver
XGPK UKB DKB GP_KTD VDD VPOS VNEG VSS driver
XSNK OUT GN_KTD IN_KTD VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSPK OUT GP_KTD IN_KTD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* OP channel
XUO OFF_OP UO UOB VDD VPOS VSS shift_up
XDNO OFF_OP DO DOB VDD VNEG VSS shift_down
XGNO UO DO GN_OP VDD VPOS VNEG VSS driver
XGPO UOB DOB GP_OP VDD VPOS VNEG VSS driver
XSNO OUT GN_OP IN_OP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSPO OUT GP_OP IN_OP VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends test_mux
