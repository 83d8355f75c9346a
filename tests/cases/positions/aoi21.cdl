* AOI21s written for tests/test_positions.py, Y = !(A1 & A2 | B1).
* Both: NMOS Y - A1 - A2 - VSS in series, B1 from Y to VSS.
* t_aoi21_b1_out: PMOS B1 at Y, A1 || A2 at VDD (as the kit draws its a21oi).
* t_aoi21_a_out:  PMOS A1 || A2 at Y, B1 at VDD (as ours); no *.PININFO, roles inferred.
.SUBCKT t_aoi21_b1_out Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos w=1u l=0.13u
MN1 n1 A2 VSS VSS sg13_lv_nmos w=1u l=0.13u
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 Y B1 p1 VDD sg13_lv_pmos w=1.5u l=0.13u
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ENDS

.SUBCKT t_aoi21_a_out Y A1 A2 B1 VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos w=1u l=0.13u
MN1 n1 A2 VSS VSS sg13_lv_nmos w=1u l=0.13u
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 Y A1 p1 VDD sg13_lv_pmos w=1.5u l=0.13u
MP1 Y A2 p1 VDD sg13_lv_pmos w=1.5u l=0.13u
MP2 p1 B1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ENDS

* A pin gating two devices of one stack (Y - A - B - A - VSS): its position is the nearer.
.SUBCKT t_twice Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
MN1 n1 B n2 VSS sg13_lv_nmos w=1u l=0.13u
MN2 n2 A VSS VSS sg13_lv_nmos w=1u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ENDS

* A buffer: two stages, no stack position.
.SUBCKT t_buf X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
