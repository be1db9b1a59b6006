* Active reset loop
.subckt reset IN VINT VCM VREFL VREFH IBIAS VDD VSS

* bias mirrors, 20 nA per unit
xpref IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=10u m=50   ; 1 uA from the bias block
xptf tailf IBIAS VDD VDD sg13_hv_pmos w=1u l=5u           ; 40 nA, loop filter tail, puts the zero near 150 Hz
xpbl tailbl IBIAS VDD VDD sg13_hv_pmos w=1u l=10u m=1    ; 20 nA, low boost tail
xpnb nbias IBIAS VDD VDD sg13_hv_pmos w=1u l=10u m=10    ; 200 nA into the NMOS reference
xnref nbias nbias VSS VSS sg13_hv_nmos w=1u l=10u m=10   ; 20 nA per unit
xnbh tailbh nbias VSS VSS sg13_hv_nmos w=1u l=10u m=1    ; 20 nA, high boost tail
xnf gatep nbias VSS VSS sg13_hv_nmos w=1u l=10u m=2      ; 40 nA, level shift

* attenuator, alpha = 1/41
xrtop VINT tap VSS rppd w=0.5u l=1876u b=0      ; 976 k
xrbot tap VCM VSS rppd w=0.5u l=46u b=0         ; 24 k

* proportional path
xcz tap gaten cap_cmim w=115u l=115u            ; 20 p, zero with the integral path

* loop filter, integral path (gm about 20 nS)
* The filter's input offset appears 41.6 times at VINT. The weak-inversion mirrors refer their
* sigma(Vt) to the input by their gm/I over the pair's, so the pair is drawn at W/L = 4 to raise its
* gm/I. The input sigma is about 0.85 mV in all. Larger mirrors cut it further but slow the fd and
* fm nodes, and the loop's peaking near 1 kHz then costs supply rejection.
xm1 fd1 tap tailf tailf sg13_hv_pmos w=56u l=14u      ; 0.23 mV across the pair
xm2 fd2 VCM tailf tailf sg13_hv_pmos w=56u l=14u
xnd1 fd1 fd1 VSS VSS sg13_hv_nmos w=2.4u l=12u m=25   ; 0.38 mV with its output, each side
xnd2 fd2 fd2 VSS VSS sg13_hv_nmos w=2.4u l=12u m=25
xno1 gaten fd1 VSS VSS sg13_hv_nmos w=11.2u l=56u     ; 1/25 of the pair current
xno2 fm fd2 VSS VSS sg13_hv_nmos w=11.2u l=56u
xpm1 fm fm VDD VDD sg13_hv_pmos w=5.6u l=28u          ; 0.51 mV across the load, its mirror pole above 10 kHz
xpm2 gaten fm VDD VDD sg13_hv_pmos w=5.6u l=28u

* boost, low side pulls the gates down
xbl1 bld VINT tailbl VDD sg13_hv_pmos w=4u l=2u
xbl2 VSS VREFL tailbl VDD sg13_hv_pmos w=4u l=2u
xbln1 bld bld VSS VSS sg13_hv_nmos w=2u l=4u
xbln2 gaten bld VSS VSS sg13_hv_nmos w=1u l=4u     ; 10 nA into 30 p
xbll bld nbias VSS VSS sg13_hv_nmos w=0.5u l=40u    ; 2.5 nA, so the diode's junction leakage never reaches the precharge mirror

* boost, high side pushes the gates up
xbh1 bhd VINT tailbh VSS sg13_hv_nmos w=4u l=2u
xbh2 VDD VREFH tailbh VSS sg13_hv_nmos w=4u l=2u
xbhp1 bhd bhd VDD VDD sg13_hv_pmos w=2u l=4u
xbhp2 gaten bhd VDD VDD sg13_hv_pmos w=1u l=4u     ; 10 nA into 30 p
xbhl bhd IBIAS VDD VDD sg13_hv_pmos w=0.5u l=40u    ; 2.5 nA, the same on the high side

* quiescent replica of the follower, source at mid-rail
xprep qrep IBIAS VDD VDD sg13_hv_pmos w=1u l=10u         ; 20 nA, half the level shift's, centres the window
xmrep qrep qrep VCM VSS sg13_hv_nmos w=52u l=4u          ; copy of xmf

* window comparator, gate below the replica
xwl1 wld gaten wls VSS sg13_hv_nmos w=1u l=2u m=24      ; 24:1 trips at n UT ln 24, about 100 mV at tt
xwl2 wlo qrep wls VSS sg13_hv_nmos w=1u l=2u
xwlt wls nbias VSS VSS sg13_hv_nmos w=1u l=10u           ; 20 nA
xwlp1 wld wld VDD VDD sg13_hv_pmos w=1u l=4u
xwlp2 wlo wld VDD VDD sg13_hv_pmos w=1u l=4u

* window comparator, gate above the replica
xwh1 whd qrep whs VSS sg13_hv_nmos w=1u l=2u m=24
xwh2 who gaten whs VSS sg13_hv_nmos w=1u l=2u
xwht whs nbias VSS VSS sg13_hv_nmos w=1u l=10u
xwhp1 whd whd VDD VDD sg13_hv_pmos w=1u l=4u
xwhp2 who whd VDD VDD sg13_hv_pmos w=1u l=4u

* gate precharge, 20 times the boost on the same side
xpup pud bhd VDD VDD sg13_hv_pmos w=1u l=4u m=40      ; flows only while the high boost is on
xpus gaten wlo pud VDD sg13_hv_pmos w=1u l=10u           ; on while the gate is below the window, long for the DC solution
xhin whon who VDD VDD sg13_hv_pmos w=1u l=1u             ; inverts the high-side output
xhinn whon who hsink VSS sg13_hv_nmos w=1u l=1u
xhins hsink nbias VSS VSS sg13_hv_nmos w=1u l=10u        ; starves the inverter while the bias is off
xpds gaten whon pdd VSS sg13_hv_nmos w=1u l=10u          ; on while the gate is above the window
xpdn pdd bld VSS VSS sg13_hv_nmos w=1u l=4u m=40      ; flows only while the low boost is on

* class-AB level shift, Iq = 40 nA / 13
xmf VDD gaten shift VSS sg13_hv_nmos w=52u l=4u    ; follower, 13 units of 4/4 um, long against drain-induced coupling from VDD
xmpd gatep gatep shift shift sg13_hv_pmos w=13u l=4u ; diode, 13 times xmp

* gate filters, 16 kHz
xrgn gaten gn VSS rppd w=0.5u l=1920u b=0       ; 1 M
xcgn gn VCM cap_cmim w=81u l=81u                 ; 10 p
xrgp gatep gp VSS rppd w=0.5u l=1920u b=0
xcgp gp VCM cap_cmim w=81u l=81u

* reset devices at the electrode, sources at IN
xmnd VDD gn nsrc VSS sg13_hv_nmos w=8u l=4u   ; sources current into IN, four of the follower's units, two by two
xmns nsrc gn IN VSS sg13_hv_nmos w=8u l=4u
xmp VSS gp IN IN sg13_hv_pmos w=1u l=4u          ; sinks current from IN
.ends
