* integrator core extracted, C_Z in two units and a wiring capacitance across C_F
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
X1 SENSE xreset_tap VSS rppd l=103.5u w=0.5u b=17 ps=0.18u
X2 xreset_tap VCM VSS rppd l=46u w=0.5u b=0
X3 xreset_gaten xreset_tap cap_cmim l=81.3u w=81.3u
X4 xreset_tap xreset_gaten cap_cmim l=81.3u w=81.3u
X5 xreset_gaten xreset_gn VSS rppd l=112.3u w=0.5u b=16 ps=0.18u
X6 xreset_gn VCM cap_cmim l=81u w=81u
X7 IN VINT cap_cmim l=25.8u w=25.8u
Cw1 VINT IN 2.1e-15
Cw2 IN VSS 1.6e-13
.ends
