* Finger-merge case: a finger without its drain area
.subckt phalf_test VDD VSS A B G
X0 A G VSS VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.3p ps=2.3u w=2u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.2p pd=2.1u as=0.5p ps=4.5u
+ w=2u l=0.13u pre_layout=0
X2 A B VSS VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.3p ps=2.3u w=2u l=0.13u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.3p ps=2.3u w=2u l=0.5u pre_layout=0
X4 B G VDD VDD sg13_lv_pmos pd=3u as=0.4p ps=3u w=3u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=1u pre_layout=0
X7 A B cap_cmim l=6u w=5u
C0 A VSS 1.25f
.ends phalf_test
