* Integrator core
.subckt intcore IN VINT AMP SENSE VCM VCMF VREFL VREFH IB_INT IB_RST VDD VSS

* integrator amplifier
xamp VCMF IN AMP IB_INT VDD VSS ota_int

* feedback capacitor, bottom plate on the driven side
xcf IN VINT cap_cmim w=25.8u l=25.8u          ; C_F = 1 p, the unit of C_D

* active reset
xreset IN SENSE VCM VREFL VREFH IB_RST VDD VSS reset
.ends
