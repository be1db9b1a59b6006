* Integrator amplifier
.subckt ota_int INP INN OUT IBIAS VDD VSS

* bias diode
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 ; 10 uA unit of every PMOS source

* tail
XMT TAIL IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=16 ; 160 uA, V_SD,sat 0.2 V

* input pair
XM1 X1 INN TAIL TAIL sg13_hv_pmos w=1200u l=0.5u ng=120 ; 80 uA, gm 1.7 mS for e_n
XM2 X2 INP TAIL TAIL sg13_hv_pmos w=1200u l=0.5u ng=120 ; 80 uA, gm 1.7 mS for e_n

* mirror load
XM3 X1 X1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; long channel for low gm and flicker
XM4 X2 X1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; long channel for low gm and flicker

* second stage
XM6 OUT X2 VSS VSS sg13_hv_nmos w=160u l=0.5u ng=16 ; gm 3.5 mS into the 11 pF load
XM7 OUT IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=25 ; 250 uA

* compensation
XRZ X2 NZ VSS rppd w=2u l=15.16u b=0 ; 2 kOhm, zero on the output pole
XCC NZ OUT cap_cmim w=41.58u l=41.58u ; 2.6 pF, GBW 74 MHz at ss_hot
.ends
