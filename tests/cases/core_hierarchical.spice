* integrator core as a schematic
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
xamp VCMF IN AMP IB_INT VDD VSS ota_int
xcf IN VINT cap_cmim w=25.8u l=25.8u
xreset IN SENSE VCM VREFL VREFH IB_RST VDD VSS reset
.ends
