* Rule-check tie case: MIM size with no number
.subckt phalf_test VDD VSS A B
X0 A G1 VSS VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.3p ps=2.3u w=2u l=0.13u
X1 VSS G2 A VSS sg13_lv_nmos ad=0.3p pd=2.3u as=0.6p ps=4.6u
+ w=2u l=0.13u
X2 B G3 VDD VDD sg13_lv_pmos w=3u l=0.5u
X3 A B cap_cmim l=6u w=five
C0 A VSS 1.25f
C1 A B 0.3f
.ends phalf_test
