* three cells in the kit's port order

.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
MN1 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
MP1 L_HI VSS VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends
