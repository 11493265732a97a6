* Rule-check tie case: schematic with both NMOS fingers in one device
.subckt phalf_test VDD VSS A B
X0 A G1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
X2 B G3 VDD VDD sg13_lv_pmos w=3u l=0.5u
X3 A B cap_cmim l=6u w=5u
.ends phalf_test
