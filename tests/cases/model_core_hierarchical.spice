* integrator core as a schematic, passives of the reset loop only
.subckt reset IN VINT VCM VREFL VREFH IBIAS VDD VSS
xrtop VINT tap VSS rppd w=0.5u l=1876u b=0
xrbot tap VCM VSS rppd w=0.5u l=46u b=0
xcz tap gaten cap_cmim w=115u l=115u
xrgn gaten gn VSS rppd w=0.5u l=1920u b=0
xcgn gn VCM cap_cmim w=81u l=81u
.ends
.subckt ota_int INP INN OUT IBIAS VDD VSS
XCC NZ OUT cap_cmim w=41.58u l=41.58u
.ends
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS
xamp VCMF IN AMP IB_INT VDD VSS ota_int
xcf IN VINT cap_cmim w=25.8u l=25.8u
xreset IN SENSE VCM VREFL VREFH IB_RST VDD VSS reset
.ends
