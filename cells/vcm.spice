* Mid-rail reference buffer
.subckt vcm IB VCM AMP VCMF VREFL VREFH REP REPSENSE VDD VSS

* bias input
xmib IB IB VDD VDD sg13_hv_pmos w=120u l=2u ng=6 ; holds IB near VDD - 0.8 V
xmpn nb IB VDD VDD sg13_hv_pmos w=120u l=2u ng=6
xmnb nb nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* follower bias reference
xmpdsink pd nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xrpd VDD spd VSS rppd w=2u l=384.6u ; 50 kOhm, ten times the follower source resistor
xmpd pd pd spd VDD sg13_hv_pmos w=60u l=1u ng=3

* bias line filter
xrpf1 pd pf1 VSS rppd w=0.5u l=961u
xrpf2 pf1 pf2 VSS rppd w=0.5u l=961u
xrpf3 pf2 pf3 VSS rppd w=0.5u l=961u
xrpf4 pf3 pf VSS rppd w=0.5u l=961u
xcpf VDD pf VDD VDD sg13_hv_pmos w=240u l=15u ng=8 ; 15 pF gate capacitance, pole near 5 kHz

* divider
xmdiv dtop IB VDD VDD sg13_hv_pmos w=100u l=0.4u ng=5 ; opens when IB stops, 2 mV of tap error
xrd1 dtop d1 VSS rppd w=0.5u l=231u ; 120 kOhm units, 2.75 uA at 3.3 V
xrd2 d1 VREFH VSS rppd w=0.5u l=231u
xrd3 VREFH d3 VSS rppd w=0.5u l=231u
xrd4 d3 d4 VSS rppd w=0.5u l=231u
xrd5 d4 mid VSS rppd w=0.5u l=231u
xrd6 mid d6 VSS rppd w=0.5u l=231u
xrd7 d6 d7 VSS rppd w=0.5u l=231u
xrd8 d7 VREFL VSS rppd w=0.5u l=231u
xrd9 VREFL d9 VSS rppd w=0.5u l=231u
xrd10 d9 VSS VSS rppd w=0.5u l=231u

* replica servo amplifier
* The replica output REP and the servo input REPSENSE are joined at the top level, so a bench can
* open this loop too.
xmtail tail nb VSS VSS sg13_hv_nmos w=10u l=2u ; 5 uA
xmina oa mid tail VSS sg13_hv_nmos w=10u l=2u
xminb gr REPSENSE tail VSS sg13_hv_nmos w=10u l=2u
xmlda oa oa VDD VDD sg13_hv_pmos w=4u l=2u
xmldb gr oa VDD VDD sg13_hv_pmos w=4u l=2u
xccomp gr VSS cap_cmim w=25.8u l=25.8u ; 1 pF

* replica follower
xmrep xr gr REP VSS sg13_hv_nmos w=160u l=2u ng=4 ; one tenth of the output follower
xmrsink REP nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xmrload xr xr VDD VDD sg13_hv_pmos w=8u l=1u ; copies the follower drain voltage

* input filter
xrf1 gr f1 VSS rppd w=0.5u l=961u
xrf2 f1 f2 VSS rppd w=0.5u l=961u
xrf3 f2 f3 VSS rppd w=0.5u l=961u
xrf4 f3 f4 VSS rppd w=0.5u l=961u
xrf5 f4 f5 VSS rppd w=0.5u l=961u
xrf6 f5 f6 VSS rppd w=0.5u l=961u
xrf7 f6 f7 VSS rppd w=0.5u l=961u
xrf8 f7 f8 VSS rppd w=0.5u l=961u
xrf9 f8 f9 VSS rppd w=0.5u l=961u
xrf10 f9 gin VSS rppd w=0.5u l=961u ; 5 MOhm into 40 pF, 2 nV at 100 kHz
xcf1 gin VSS cap_cmim w=73u l=73u
xcf2 gin VSS cap_cmim w=73u l=73u
xcf3 gin VSS cap_cmim w=73u l=73u
xcf4 gin VSS cap_cmim w=73u l=73u
xcf5 gin VSS cap_cmim w=73u l=73u

* output follower
* The shunt device and the sink drive AMP, which the top level ties to VCM, so a bench can open
* the loop between the two pins.
xmfol x gin VCM VSS sg13_hv_nmos w=1600u l=2u ng=40 ; 100 uA, 2.3 mS for the noise
xrsrc VDD sx VSS rppd w=2u l=38.46u ; 5 kOhm, 0.5 V drop keeps the source current quiet
xmsrc x pf sx VDD sg13_hv_pmos w=600u l=1u ng=30
xmlim sh IB VDD VDD sg13_hv_pmos w=200u l=0.5u ng=10 ; starves the shunt device when IB stops
xmshunt AMP x sh VDD sg13_hv_pmos w=100u l=1u ng=5 ; 30 uA, wide for gm, X swing reaches gin through Cgd
xmsink AMP nb VSS VSS sg13_hv_nmos w=250u l=2u ng=25 ; 130 uA
xcx x VDD cap_cmim w=73u l=73u ; 8 pF, 70 deg with 25 pF on VCM

* idle detector
xmidlep idle VSS VDD VDD sg13_hv_pmos w=0.3u l=100u ; always on, 0.3 uA
xmidlen idle nb VSS VSS sg13_hv_nmos w=6u l=2u ; 3 uA, holds idle low while IB flows

* reset while idle
xmtreset tmr idle VSS VSS sg13_hv_nmos w=1u l=0.45u
xmstartreset start idle VSS VSS sg13_hv_nmos w=1u l=0.45u
xmginreset gin idle VSS VSS sg13_hv_nmos w=1u l=1u ; keeps the follower off, so VCM cannot jump on enable

* start-up bypass
* Bypass the three filters for the first 60 to 100 us after IB appears, so the outputs settle in
* tens of microseconds instead of milliseconds. The start node has the weakest pull-up, so the
* bypass switches stay off while the simulator searches the operating point.
xmtimer tmr IB VDD VDD sg13_hv_pmos w=0.4u l=2u ; 35 nA into 5 pF, 7 mV/us
xctimer tmr VSS cap_cmim w=57.7u l=57.7u
xmstartp start IB VDD VDD sg13_hv_pmos w=0.15u l=2u ; 12 nA, a third of the timer current
xmstartn start tmr VSS VSS sg13_hv_nmos w=1u l=1u
xmstartinvp startb start VDD VDD sg13_hv_pmos w=0.5u l=2u
xmstartinvn startb start VSS VSS sg13_hv_nmos w=0.5u l=2u
xmbypb pf startb pd pd sg13_hv_pmos w=4u l=0.4u
xmbypf gin startb gr gr sg13_hv_pmos w=4u l=0.4u
xmbyps VCM start VCMF VSS sg13_hv_nmos w=10u l=0.45u

* second filter
xr21 VCM v1 VSS rppd w=0.5u l=961u
xr22 v1 v2 VSS rppd w=0.5u l=961u
xr23 v2 v3 VSS rppd w=0.5u l=961u
xr24 v3 v4 VSS rppd w=0.5u l=961u
xr25 v4 v5 VSS rppd w=0.5u l=961u
xr26 v5 v6 VSS rppd w=0.5u l=961u
xr27 v6 v7 VSS rppd w=0.5u l=961u
xr28 v7 v8 VSS rppd w=0.5u l=961u
xr29 v8 v9 VSS rppd w=0.5u l=961u
xr210 v9 VCMF VSS rppd w=0.5u l=961u ; 5 MOhm into 30 pF
xc21 VCMF VSS cap_cmim w=70.7u l=70.7u
xc22 VCMF VSS cap_cmim w=70.7u l=70.7u
xc23 VCMF VSS cap_cmim w=70.7u l=70.7u
xc24 VCMF VSS cap_cmim w=70.7u l=70.7u
.ends
