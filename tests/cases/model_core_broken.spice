* integrator core whose reset instance misses a port
.subckt reset IN VINT VCM VREFL VREFH IBIAS VDD VSS
xcz tap gaten cap_cmim w=115u l=115u
.ends
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
xreset IN SENSE VCM VREFL VREFH IB_RST VDD reset
.ends
