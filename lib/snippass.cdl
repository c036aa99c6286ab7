************************************************************************
* Library Name: snippass
* Cell Name:    leap_xor2_1
* View Name:    schematic
************************************************************************

.SUBCKT leap_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 A_n A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 A_n A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 B_n B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 B_n B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 n0 A_n B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n0 A B_n VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X_b n0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=170.00n ng=1
MP2 X_b n0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 n0 X_b VDD VDD sg13_lv_pmos m=1 w=300.00n l=200.00n ng=1
MN5 X X_b VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP4 X X_b VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS

************************************************************************
* Library Name: snippass
* Cell Name:    leap_xnor2_1
* View Name:    schematic
************************************************************************

.SUBCKT leap_xnor2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 A_n A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 A_n A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 B_n B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 B_n B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 n0 A_n B_n VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n0 A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y_b n0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=170.00n ng=1
MP2 Y_b n0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 n0 Y_b VDD VDD sg13_lv_pmos m=1 w=300.00n l=200.00n ng=1
MN5 Y Y_b VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP4 Y Y_b VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
.ENDS

************************************************************************
* Library Name: snippass
* Cell Name:    leap_mux2_1
* View Name:    schematic
************************************************************************

.SUBCKT leap_mux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 S_n S VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 S_n S VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 n0 S_n A0 VSS sg13_lv_nmos m=1 w=740.00n l=170.00n ng=1
MN2 n0 S A1 VSS sg13_lv_nmos m=1 w=740.00n l=170.00n ng=1
MN3 X_b n0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=170.00n ng=1
MP1 X_b n0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 n0 X_b VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN4 X X_b VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 X X_b VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
.ENDS
