* Finger-merge case: fingers whose drain and source are one net, with unequal areas
.subckt phalf_test VDD VSS A B G
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1u w=1u l=1u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=2.1u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.3p ps=2.3u w=2u l=0.13u pre_layout=0
.ends phalf_test
