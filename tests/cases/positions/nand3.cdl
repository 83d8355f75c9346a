* A NAND3 written for tests/test_positions.py: NMOS stack Y - A - B - C - VSS, three
* parallel PMOS. Lines out of order, '+' continuations, upper-case parameters and one
* device written with drain and source swapped, to exercise the parser.
.subckt t_nand3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 Y B VDD VDD sg13_lv_pmos W=0.75u L=0.13u m=1
MN2 x2 C VSS VSS
+ sg13_lv_nmos W=1.5u L=0.13u
MN0 Y A x1 VSS sg13_lv_nmos W=1.5u
+ L=0.13u
+ m=1 ng=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MN1 x2 B x1 VSS sg13_lv_nmos W=1.5u L=0.13u
MP2 VDD C Y VDD sg13_lv_pmos W=0.75u L=0.13u
.ends
