* extracted fingers for the merge tests
.subckt pair A B G S VDD VSS
X0 A G S VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X1 S G A VSS sg13_hv_nmos ad=5p pd=4u as=1p ps=4u w=2u l=1u
X2 A G S VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 B G S VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X4 A G S VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u
X5 A S G VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X6 A B cap_cmim w=10u l=10u
X7 A B cap_cmim w=10u l=10u
X8 B A cap_cmim w=10u l=10u
X9 A B cap_cmim w=5u l=10u
X10 A B cap_cmim w=10u l=10u
Cw0 A B 1e-15
.ends pair
