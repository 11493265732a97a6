* Rule-check tie case: extraction with its two parallel NMOS fingers merged, ng garbled
.subckt phalf_test VDD VSS A B
X0 A G1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=two ad=1.2p pd=9.2u as=0.6p ps=4.6u
X2 B G3 VDD VDD sg13_lv_pmos w=3u l=0.5u
X3 A B cap_cmim l=6u w=5u
C0 A VSS 1.25f
C1 A B 0.3f
.ends phalf_test
