* Differentiator with gain trim
.subckt differentiator VINT OUT AMP VCM TRIM2 TRIM1 TRIM0 IBIAS VDD VSS

* input capacitor, ten C_F units
xcd sum VINT cap_cmim w=25.8u l=25.8u m=10     ; C_D = 10 p
xcdd VINT VINT cap_cmim w=25.8u l=25.8u m=18   ; ring of dummy units round C_D, both plates on VINT

* feedback resistor, trim segments at the summing node, 3.6 k a code
* Each strip is written as drawn, with its stripe length and bends, because the LVS deck counts a 2 um
* bend as 4.18 um of strip. The model counts 2.35 um, which gives the length noted beside each strip.
xr0 sum t1 VSS rppd w=2u l=12.575u b=1         ; 3.6 k, TRIM0, 27.5 um of strip
xr1 t1 t2 VSS rppd w=2u l=26.465u b=1          ; 7.2 k, TRIM1, 55.28 um
xr2 t2 t3 VSS rppd w=2u l=25.945u b=3          ; 14.4 k, TRIM2, 110.83 um
xrf t3 OUT VSS rppd w=2u l=26.295u b=22        ; 85.1 k, 656.4 um, 85.6 k less two switches on at code 4

* trim switches, on while the pin is low
xs0 sum gate0 t1 VCM sg13_hv_pmos w=40u l=0.4u ng=4   ; 260 to 310 ohm over the corners
xs1 t1 gate1 t2 VCM sg13_hv_pmos w=40u l=0.4u ng=4
xs2 t2 gate2 t3 VCM sg13_hv_pmos w=40u l=0.4u ng=4

* switch gates, at VSS while the pin is low and at VCM while it is high
* A high pin carries the supply's ripple, and an off switch's overlap capacitance would put it on the
* resistor taps, so each gate is driven by an inverter on VCM instead. Vsg = 0 keeps the switch off.
xi0p trim0_n TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.4u
xi0n trim0_n TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
xg0p gate0 trim0_n VCM VCM sg13_hv_pmos w=2u l=0.4u
xg0n gate0 trim0_n VSS VSS sg13_hv_nmos w=1u l=0.45u
xi1p trim1_n TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xi1n trim1_n TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xg1p gate1 trim1_n VCM VCM sg13_hv_pmos w=2u l=0.4u
xg1n gate1 trim1_n VSS VSS sg13_hv_nmos w=1u l=0.45u
xi2p trim2_n TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xi2n trim2_n TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xg2p gate2 trim2_n VCM VCM sg13_hv_pmos w=2u l=0.4u
xg2n gate2 trim2_n VSS VSS sg13_hv_nmos w=1u l=0.45u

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
.ends
