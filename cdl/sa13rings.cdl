* sa13rings: schematics written from the circuits (never extracted from layout).
* Devices: IHP SG13G2 1.2 V core devices, L = 130 nm unless stated; bodies on the rails.

.SUBCKT sa13_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

.SUBCKT sa13_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
.ENDS

.SUBCKT sa13_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.960u l=130.00n ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.480u l=130.00n ng=4
.ENDS

* buffer: a small first inverter drives a two-finger output inverter
.SUBCKT sa13_buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
.ENDS

.SUBCKT sa13_buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=2
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.480u l=130.00n ng=2
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=2.960u l=130.00n ng=4
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=4.480u l=130.00n ng=4
.ENDS

* two-input gates, sized as the kit's nand2_1 / nor2_1 (one finger each, the template's
* per-finger limits Wn 0.74 / Wp 1.12): A drives the series device next to the output
.SUBCKT sa13_nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

.SUBCKT sa13_nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* tie cells: cross-coupled pair, the nMOS gate on HI pulls LO down, the pMOS
* gate on LO pulls HI up; tiehi exports HI, tielo exports LO
.SUBCKT sa13_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 lo HI VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 HI lo VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT sa13_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO hi VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 hi LO VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* well tap and fillers: no devices
.SUBCKT sa13_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT sa13_fill_x1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT sa13_fill_x2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT sa13_fill_x4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* decaps: nMOS gate on VDD over a VSS channel, pMOS gate on VSS over a VDD channel
.SUBCKT sa13_decap_x4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=740.00n l=400.00n ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.120u l=400.00n ng=1
.ENDS

.SUBCKT sa13_decap_x8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=740.00n l=2.320u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.120u l=2.320u ng=1
.ENDS

* ---- full adders ----
* Written from the circuits in cells/<family>/README.md. GDI-style cells:
* the GDI devices keep their bodies on the rails (nMOS VSS, pMOS VDD), unlike
* true GDI with separate wells, and every output is restored by an inverter.

* XOR2, GDI-style: B inverter, GDI XNOR (gate A, pMOS source !B, nMOS source B),
* restoring output inverter
.SUBCKT sa13_xor2_gdi A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 XN A BN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 Y XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y XN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* XNOR2, GDI-style: B inverter, GDI XOR (gate A, pMOS source B, nMOS source !B),
* restoring output inverter
.SUBCKT sa13_xnor2_gdi A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 X A BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X A B VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* half adder: S from the GDI-style XOR2 above, CO = A.B by NAND2 + inverter
.SUBCKT sa13_ha A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 XN A BN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 S XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 S XN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 CON A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 CON A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 CON B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN5 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 CO CON VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* Static mirror adder, 28 devices: carry CON = !(A.B + CI.(A+B)), sum
* SN = !(A.B.CI + CON.(A+B+CI)); the pull-up is the mirror of the pull-down.
* S and CO are restored by output inverters.
.SUBCKT sa13_fa_mirror_x1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 CON CI n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 CON B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n3 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 n3 CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 SN CON n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 n4 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 n5 B n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 SN CI n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP2 CON CI p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 CON B p2 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP5 p3 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP6 p3 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP7 p3 CI VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP8 SN CON p3 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP9 p4 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP10 p5 B p4 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP11 SN CI p5 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN12 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 S SN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN13 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 CO CON VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* X2: the same core, two-finger output inverters
.SUBCKT sa13_fa_mirror_x2 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 CON CI n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 CON B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n3 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 n3 CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 SN CON n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 n4 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 n5 B n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 SN CI n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP2 CON CI p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 CON B p2 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP5 p3 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP6 p3 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP7 p3 CI VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP8 SN CON p3 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP9 p4 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP10 p5 B p4 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP11 SN CI p5 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN12 S SN VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MP12 S SN VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
MN13 CO CON VSS VSS sg13_lv_nmos m=1 w=1.480u l=130.00n ng=2
MP13 CO CON VDD VDD sg13_lv_pmos m=1 w=2.240u l=130.00n ng=2
.ENDS

* DPL full adder, 22 devices. Inverters make AN, BN, CIN. Every pass branch is
* an nMOS and a pMOS carrying different data with different gates, so each
* output is driven by one nMOS (strong 0) and one pMOS (strong 1) at once:
*   X  = A^B   nMOS: A passes BN, AN passes B;  pMOS: B passes A, BN passes AN
*   XN = !(A^B) nMOS: A passes B, AN passes BN;  pMOS: B passes AN, BN passes A
*   S  = CI ? XN : X   nMOS: CI passes XN, CIN passes X; pMOS: CI passes X, CIN passes XN
*   CO = X ? CI : A    nMOS: X passes CI, XN passes A;   pMOS: X passes A, XN passes CI
* The outputs are not buffered (the pass network drives the load, as in DPL).
.SUBCKT sa13_fa_dpl A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 CIN CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 CIN CI VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 X A BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X AN B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X B A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 X BN AN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN5 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 XN AN BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 XN B AN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP6 XN BN A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN7 S CI XN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 S CIN X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 S CI X VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP8 S CIN XN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN9 CO X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 CO XN A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 CO X A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP10 CO XN CI VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* Swing-restored CPL full adder, 28 devices. Inverters make AN, BN, CIN; nMOS
* pass networks compute each function and its complement; a cross-coupled pMOS
* pair on every complementary pair restores the high level lost by the nMOS;
* output inverters drive S and CO from the complements.
*   X/XN: A passes BN/B, AN passes B/BN;  SP/SPN (S, !S): CI passes XN/X, CIN passes X/XN
*   CP/CPN (CO, !CO): X passes CI/CIN, XN passes A/AN
.SUBCKT sa13_fa_srcpl A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 CIN CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 CIN CI VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 X A BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X AN B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 XN AN BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 XN X VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 X XN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN7 SP CI XN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 SP CIN X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 SPN CI X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 SPN CIN XN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 SPN SP VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP6 SP SPN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN11 CP X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN12 CP XN A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 CPN X CIN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN14 CPN XN AN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 CPN CP VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP8 CP CPN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN15 S SPN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 S SPN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN16 CO CPN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 CO CPN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* Hybrid adder of the reference paper, 26 devices. SUM: GDI-style XOR and XNOR
* of A and B (gate A; bodies on the rails, so their outputs lose a threshold),
* a DPL multiplexer selected by X/XN passing CI or CIN, and one restoring
* inverter: SN = X ? CI : CIN, S = !SN = X ^ CI (XOR and XNOR exchanged so the
* inverted mux output is the true sum). CARRY: pMOS/nMOS networks with the two
* Cin transistors merged into one (eqs. 6-7): CON = !(A.B + CI.(A+B)), CO = !CON.
.SUBCKT sa13_fa_hybrid A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 CIN CI VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 CIN CI VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 X A BN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X A B VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 XN A BN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN4 SN X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 SN XN CIN VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 SN X CIN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP5 SN XN CI VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN6 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 S SN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN7 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 CON CI n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 CON B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 p1 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP8 p1 B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP9 CON CI p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP10 p2 A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP11 CON B p2 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN12 CO CON VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 CO CON VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* 8-transistor XOR/mux adder with restoring inverters (16 devices). Core (8):
* B inverter, GDI XNOR (gate A: pMOS source !B, nMOS source B) -> XN,
* GDI sum mux (gate CI: pMOS source XN, nMOS source X) -> SN,
* GDI carry mux (gate X: pMOS source A, nMOS source CI) -> C1.
* Restoring (8): XN -> X inverter, SN -> S inverter, C1 -> C1N -> CO buffer.
.SUBCKT sa13_fa_8t A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 XN A BN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 X XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X XN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 SN CI X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 SN CI XN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN4 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 S SN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN5 C1 X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 C1 X A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN6 C1N C1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 C1N C1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN7 CO C1N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 CO C1N VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* sa13_fa_8t_tg: the 8-transistor XOR/mux adder made full-swing (22 devices). Core (8), as sa13_fa_8t:
* B inverter, GDI XNOR (gate A: pMOS source !B, nMOS source B) -> XN,
* GDI sum mux (gate CI: pMOS source XN, nMOS source X) -> SN,
* GDI carry mux (gate X: pMOS source A, nMOS source CI) -> C1.
* Restoring (8): XN -> X inverter, SN -> S inverter, C1 -> C1N -> CO buffer.
* Full swing (6): with the bodies on the rails each GDI node lost a threshold (0.43-0.47 V
* for a 0, 0.59-0.64 V for a 1 at mos_ss 1.08 V 125 C) and the adder failed at typ and slow.
* Each GDI stage gets a transmission gate beside it: the XNOR is a 2:1 inverter of A
* powered by BN/B, completed by a gate (B/BN) passing A (MN8/MP8); the sum mux likewise
* by a gate (X/XN) passing CI (MN9/MP9); the carry mux by the complement pair on XN
* (MN10 passes A, MP10 passes CI). No new inverter: BN, X and XN are already there.
.SUBCKT sa13_fa_8t_tg A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 XN A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 XN A BN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN8 XN B A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 XN BN A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN2 X XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X XN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 SN CI X VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 SN CI XN VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN9 SN X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 SN XN CI VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN4 S SN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 S SN VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN5 C1 X CI VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 C1 X A VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN10 C1 XN A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 C1 XN CI VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN6 C1N C1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 C1N C1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN7 CO C1N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 CO C1N VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* ---- flip-flops (issue 13) ----
* Static master-slave D flip-flop, positive edge. Transmission gates pass the data, clocked
* inverters keep it: a keeper is off while its gate writes, so no fight and no ratio to size;
* a local clock pair (CLK -> CN -> CP) makes the cell's timing independent of how the block
* buffers the clock and sets the CLK pin load at one small inverter.
* Master transparent while CLK is low (CN high, CP low): M follows D, MB = !M.
* Slave transparent while CLK is high: S = MB, SB = !S. Q = !S, QN = !SB (separate output
* inverters, so a load on Q or QN never reaches a storage node).
* Internal devices Wn 0.50 / Wp 0.74, output inverters 0.74 / 1.12 as the kit's inv_1.
.SUBCKT sa13_dff_x1 CLK D Q QN VDD VSS
*.PININFO CLK:I D:I Q:O QN:O VDD:B VSS:B
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 CN CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN1 CP CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 CP CN VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN2 M CN D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 M CP D VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN3 MB M VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 MB M VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN4 M CP n4 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN5 n4 MB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP4 M CN p4 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP5 p4 MB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN6 S CP MB VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 S CN MB VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN7 SB S VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP7 SB S VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN8 S CN n8 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN9 n8 SB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP8 S CP p8 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP9 p8 SB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN10 Q S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 Q S VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN11 QN SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 QN SB VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

* The same with an active-low asynchronous reset RN: the master's inverter becomes a NAND
* (MB = !(M & RN): MB = 1 whenever RN = 0) and the slave's keeper a clocked NAND
* (S = !(SB & RN) while CLK is low), so S = 1 and Q = 0 at either clock level while RN = 0.
.SUBCKT sa13_dffr_x1 CLK D RN Q QN VDD VSS
*.PININFO CLK:I D:I RN:I Q:O QN:O VDD:B VSS:B
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 CN CLK VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN1 CP CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 CP CN VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN2 M CN D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 M CP D VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN3 MB M n3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN12 n3 RN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 MB M VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP12 MB RN VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN4 M CP n4 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN5 n4 MB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP4 M CN p4 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP5 p4 MB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN6 S CP MB VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 S CN MB VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN7 SB S VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP7 SB S VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN8 S CN n8 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN9 n8 SB n9 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN13 n9 RN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP8 S CP p8 VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP9 p8 SB VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP13 p8 RN VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN10 Q S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 Q S VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN11 QN SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 QN SB VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
