* flat integrator core with the two blocks' devices exchanged
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
X0 xamp_tail VCMF xamp_x2 xamp_tail sg13_hv_pmos w=10u l=0.5u
X1 VDD xreset_gn IN VSS sg13_hv_nmos w=4u l=1u
X2 IN VINT VDD VSS sg13_hv_pmos w=1u l=1u
.ends
