* Differentiator amplifier
.subckt ota_diff INP INN OUT IBIAS VDD VSS

* bias diode
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 ; 10 uA unit of every PMOS source
XMDB VDD VDD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=2 ; dummies at the bias row's ends

* tail
XMT TAIL IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=10 ; 100 uA

* input pair
XM1 X1 INN TAIL TAIL sg13_hv_pmos w=300u l=0.5u ng=30 ; 50 uA, gm 0.87 mS
XM2 X2 INP TAIL TAIL sg13_hv_pmos w=300u l=0.5u ng=30 ; 50 uA, gm 0.87 mS

* dummies at the pair's row ends, each on the drain it abuts
XMD1 X1 X1 X1 TAIL sg13_hv_pmos w=20u l=0.5u ng=2
XMD2 X2 X2 X2 TAIL sg13_hv_pmos w=20u l=0.5u ng=2

* mirror load
XM3 X1 X1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 ; two 5 um fingers, interleaved with XM4
XM4 X2 X1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2
XMD3 X1 X1 X1 VSS sg13_hv_nmos w=10u l=2u ng=2 ; dummies at the mirror's ends

* second stage
XM6 OUT X2 VSS VSS sg13_hv_nmos w=140u l=0.5u ng=14 ; gm 2.9 mS into the 11 pF load
XM7 OUT IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=20 ; 200 uA

* compensation
XRZ X2 NZ VSS rppd w=2u l=17.98u b=1 ; 5 kOhm, zero on the output pole, 38.31 um of strip in two stripes
XCC NZ OUT cap_cmim w=25.77u l=25.77u ; 1 pF, GBW 98 MHz at ss_hot
.ends
