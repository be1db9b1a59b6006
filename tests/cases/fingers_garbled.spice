* extracted fingers with an unreadable width
.subckt pair A G S VSS
X0 A G S VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2x l=1u
.ends pair
