* Differentiator with gain trim
.subckt differentiator VINT OUT AMP VCM TRIM2 TRIM1 TRIM0 IBIAS VDD VSS

* input capacitor, ten C_F units
xcd sum VINT cap_cmim w=25.8u l=25.8u m=10     ; C_D = 10 p

* feedback resistor, trim segments at the summing node, 3.6 k a code
xr0 sum t1 VSS rppd w=2u l=27.5u b=0           ; 3.6 k, TRIM0
xr1 t1 t2 VSS rppd w=2u l=55.28u b=0           ; 7.2 k, TRIM1
xr2 t2 t3 VSS rppd w=2u l=110.83u b=0          ; 14.4 k, TRIM2
xrf t3 OUT VSS rppd w=2u l=656.4u b=0          ; 85.1 k, 85.6 k less two switches on at code 4

* trim switches, on while the pin is low
xs0 sum TRIM0 t1 VCM sg13_hv_pmos w=40u l=0.4u ng=4   ; 260 to 310 ohm over the corners
xs1 t1 TRIM1 t2 VCM sg13_hv_pmos w=40u l=0.4u ng=4
xs2 t2 TRIM2 t3 VCM sg13_hv_pmos w=40u l=0.4u ng=4

* weak pulls to code 4 on open pins, 100 nA each from the amplifier's 10 uA bias, off with EN low
xpull2 TRIM2 IBIAS VDD VDD sg13_hv_pmos w=1u l=10u
xpullp pullref IBIAS VDD VDD sg13_hv_pmos w=1u l=10u
xpulln pullref pullref VSS VSS sg13_hv_nmos w=1u l=10u
xpull1 TRIM1 pullref VSS VSS sg13_hv_nmos w=1u l=10u
xpull0 TRIM0 pullref VSS VSS sg13_hv_nmos w=1u l=10u

* feedback capacitor, upper pole near 1.8 MHz
xcfd sum OUT cap_cmim w=24.5u l=24.5u          ; C_FD = 0.9 p

* differentiator amplifier
xamp VCM sum AMP IBIAS VDD VSS ota_diff

* wire loads
xwsum sum VSS cparasitic c=40f
xwout OUT VSS cparasitic c=60f
.ends
