* flat integrator core for the noise share tests
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
X0 VDD xreset_gn IN VSS sg13_hv_nmos w=4u l=1u
X1 xamp_tail VCMF xamp_x2 xamp_tail sg13_hv_pmos w=10u l=0.5u
X2 IN VINT VDD VSS sg13_hv_pmos w=1u l=1u
Cw0 IN VINT 1e-16
.ends
