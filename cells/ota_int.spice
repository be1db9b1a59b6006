* Integrator amplifier
.subckt ota_int INP INN OUT IBIAS VDD VSS

* input diode and its copy onto VSS
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1 ; 10 uA, long for a low gds in the copy
XMP NC IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1

* NMOS reference, cascode gate 0.4 V above the diode
XRNC NC ND VSS rppd w=0.5u l=77u b=0 ; 40 kOhm
XMND ND ND VSS VSS sg13_hv_nmos w=10u l=8u ng=1

* filter the sink's gate against VSS, corner near 16 kHz
* IREF follows the supply through its source's own resistance, and so does every current copied from
* it. The tail's share moves TAIL, whose gate capacitance to IN puts it through C_F, so the copy that
* feeds the PMOS sources is filtered here, where the resistor's substrate capacitance does no harm.
XRF ND NG VSS rppd w=0.5u l=3840u b=0 ; 2 MOhm
XMCN VSS NG VSS VSS sg13_hv_nmos w=100u l=10u ng=5 ; 5 pF

* cascoded sink into the PMOS diode, cascode gate 0.4 V below it
XMN NS NG VSS VSS sg13_hv_nmos w=10u l=8u ng=1 m=4 ; low gm per amp for the filter's noise
XMNC PC NC NS VSS sg13_hv_nmos w=10u l=2u ng=1 m=4
XRPC PD PC VSS rppd w=0.5u l=19.2u b=0 ; 10 kOhm
XMD PD PD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=4 ; 40 uA, 10 uA unit of every PMOS source

* cascoded tail
XMT TS PD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=16 ; 160 uA, V_SD,sat 0.2 V
XMTC TAIL PC TS VDD sg13_hv_pmos w=10u l=1u ng=1 m=16

* input pair
XM1 X1 INN TAIL TAIL sg13_hv_pmos w=1200u l=0.5u ng=120 ; 80 uA, gm 1.7 mS for e_n
XM2 X2 INP TAIL TAIL sg13_hv_pmos w=1200u l=0.5u ng=120 ; 80 uA, gm 1.7 mS for e_n

* mirror load
XM3 X1 X1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; long channel for low gm and flicker
XM4 X2 X1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; long channel for low gm and flicker

* second stage
XM6 OUT X2 VSS VSS sg13_hv_nmos w=160u l=0.5u ng=16 ; gm 3.5 mS into the 11 pF load
XM7 OUT PD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=25 ; 250 uA

* compensation
XRZ X2 NZ VSS rppd w=2u l=15.16u b=0 ; 2 kOhm, zero on the output pole
XCC NZ OUT cap_cmim w=41.58u l=41.58u ; 2.6 pF, GBW 74 MHz at ss_hot
.ends
