* Library name: toy cells
.subckt sg13g2_and2_1 X A B VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=1u l=130n
XN0 X B VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO VSS VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
