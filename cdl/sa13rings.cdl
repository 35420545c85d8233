* sa13rings: hand-written schematics (never extracted from layout).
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
