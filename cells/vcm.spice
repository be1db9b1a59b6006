* Mid-rail reference buffer
.subckt vcm IB VCM AMP VREFL VREFH REP REPSENSE VDD VSS
* Wide PMOS are drawn in fingers of at most 16 um, which keeps every part of their active within
* 20 um of the well tap (LU.a), so ng gives the drawn finger count.

* bias input
xmib IB IB VDD VDD sg13_hv_pmos w=120u l=2u ng=8 ; holds IB near VDD - 0.8 V
xmpn nb IB VDD VDD sg13_hv_pmos w=30u l=2u ng=2 ; 2.5 uA
xmnb nb nb VSS VSS sg13_hv_nmos w=5u l=2u

* sink reference, degenerated like the sink
xmpd nd IB VDD VDD sg13_hv_pmos w=120u l=2u ng=8 ; 10 uA, charges the sink filter fast at start
xmnd nd nd snd VSS sg13_hv_nmos w=20u l=2u ng=2
xrnd snd VSS VSS rppd w=1u l=115u b=0 ; 30 kOhm

* divider
xmdiv dtop IB VDD VDD sg13_hv_pmos w=100u l=0.4u ng=10 ; opens when IB stops, 2 mV of tap error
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
xrdd1 VSS VSS VSS rppd w=0.5u l=231u ; dummies at the array's ends
xrdd2 VSS VSS VSS rppd w=0.5u l=231u

* replica servo amplifier
* The replica output REP and the servo input REPSENSE are joined at the top level, so a bench can
* open this loop too. A PMOS pair, because its output sits a PMOS gate-source voltage below mid-rail.
xmtail tail IB VDD VDD sg13_hv_pmos w=48u l=2u ng=4 ; 4 uA
xmina oa mid tail tail sg13_hv_pmos w=20u l=2u ng=2 ; drawn with xminb as single fingers, ABBA
xminb gr REPSENSE tail tail sg13_hv_pmos w=20u l=2u ng=2
xmlda oa oa VSS VSS sg13_hv_nmos w=4u l=4u
xmldb gr oa VSS VSS sg13_hv_nmos w=4u l=4u
xccomp gr VSS cap_cmim w=25.8u l=25.8u ; 1 pF

* replica follower, one twentieth of the output follower
xmrsrc REP IB VDD VDD sg13_hv_pmos w=60u l=2u ng=4 ; 5 uA, drawn among xmsrc's 15 um fingers
xmrep rd gr REP REP sg13_hv_pmos w=80u l=1u ng=5 ; the follower's 16 um finger
xmrd rd rd VSS VSS sg13_hv_nmos w=5u l=1u ; copies the shunt gate voltage

* mid-rail filter, three sections of 22 MOhm and 60 pF (120 Hz each)
* VCM/VDD stays near 0.002 at 1 kHz with R and C low, where the reset devices' body effect turns
* VCM's movement into electrode current. The last units' noise dominates, about 1.5 nV
* at 100 kHz, because the rppd's own capacitance grounds the nodes between them.
xrfa1 gr fa1 VSS rppd w=0.5u l=3840u b=0 ; 2 MOhm units
xrfa2 fa1 fa2 VSS rppd w=0.5u l=3840u b=0
xrfa3 fa2 fa3 VSS rppd w=0.5u l=3840u b=0
xrfa4 fa3 fa4 VSS rppd w=0.5u l=3840u b=0
xrfa5 fa4 fa5 VSS rppd w=0.5u l=3840u b=0
xrfa6 fa5 fa6 VSS rppd w=0.5u l=3840u b=0
xrfa7 fa6 fa7 VSS rppd w=0.5u l=3840u b=0
xrfa8 fa7 fa8 VSS rppd w=0.5u l=3840u b=0
xrfa9 fa8 fa9 VSS rppd w=0.5u l=3840u b=0
xrfa10 fa9 fa10 VSS rppd w=0.5u l=3840u b=0
xrfa11 fa10 f1 VSS rppd w=0.5u l=3840u b=0
xcf1 f1 VSS cap_cmim w=200u l=200u ; 60 pF, drawn as 4 x 4 units of 50 um (MIM.g)
xrfb1 f1 fb1 VSS rppd w=0.5u l=3840u b=0
xrfb2 fb1 fb2 VSS rppd w=0.5u l=3840u b=0
xrfb3 fb2 fb3 VSS rppd w=0.5u l=3840u b=0
xrfb4 fb3 fb4 VSS rppd w=0.5u l=3840u b=0
xrfb5 fb4 fb5 VSS rppd w=0.5u l=3840u b=0
xrfb6 fb5 fb6 VSS rppd w=0.5u l=3840u b=0
xrfb7 fb6 fb7 VSS rppd w=0.5u l=3840u b=0
xrfb8 fb7 fb8 VSS rppd w=0.5u l=3840u b=0
xrfb9 fb8 fb9 VSS rppd w=0.5u l=3840u b=0
xrfb10 fb9 fb10 VSS rppd w=0.5u l=3840u b=0
xrfb11 fb10 f2 VSS rppd w=0.5u l=3840u b=0
xcf2 f2 VSS cap_cmim w=200u l=200u
xrfc1 f2 fc1 VSS rppd w=0.5u l=3840u b=0
xrfc2 fc1 fc2 VSS rppd w=0.5u l=3840u b=0
xrfc3 fc2 fc3 VSS rppd w=0.5u l=3840u b=0
xrfc4 fc3 fc4 VSS rppd w=0.5u l=3840u b=0
xrfc5 fc4 fc5 VSS rppd w=0.5u l=3840u b=0
xrfc6 fc5 fc6 VSS rppd w=0.5u l=3840u b=0
xrfc7 fc6 fc7 VSS rppd w=0.5u l=3840u b=0
xrfc8 fc7 fc8 VSS rppd w=0.5u l=3840u b=0
xrfc9 fc8 fc9 VSS rppd w=0.5u l=3840u b=0
xrfc10 fc9 fc10 VSS rppd w=0.5u l=3840u b=0
xrfc11 fc10 gin VSS rppd w=0.5u l=3840u b=0
xcf3 gin VSS cap_cmim w=200u l=200u

* sink bias filter, 1 kHz
xrnf1 nd nf1 VSS rppd w=0.5u l=3840u b=0
xrnf2 nf1 nf2 VSS rppd w=0.5u l=3840u b=0
xrnf3 nf2 nf3 VSS rppd w=0.5u l=3840u b=0
xrnf4 nf3 nbf VSS rppd w=0.5u l=3840u b=0
xcnf nbf VSS cap_cmim w=115u l=115u ; 20 p, 2 x 2 units of 57.5 um

* sink bias bypass
* Shorts the sink filter while its output is more than n UT ln 24 below the reference, which
* happens at every enable. A sink left without bias holds VCM down by its missing gate-source voltage.
xsf1 sfd nbf sfs VSS sg13_hv_nmos w=4u l=1u m=24
xsf2 sfo nd sfs VSS sg13_hv_nmos w=4u l=1u
xsft sfs nb VSS VSS sg13_hv_nmos w=1u l=2u ; 0.5 uA
xsfp1 sfd sfd VDD VDD sg13_hv_pmos w=1u l=4u
xsfp2 sfo sfd VDD VDD sg13_hv_pmos w=1u l=4u
xsfin sfon sfo VDD VDD sg13_hv_pmos w=1u l=1u
xsfinn sfon sfo sfsink VSS sg13_hv_nmos w=1u l=1u
xsfins sfsink nb VSS VSS sg13_hv_nmos w=1u l=2u
xbypass nd sfon nbf VSS sg13_hv_nmos w=4u l=1u

* output follower
* A flipped PMOS follower: its drain node X and the shunt device sit on VSS, and its body on VCM,
* so neither the supply nor the body moves the gate-source voltage. The source and the shunt drive
* AMP, which the top level ties to VCM, so a bench can open the loop between the two pins.
xmfol x gin VCM VCM sg13_hv_pmos w=1600u l=1u ng=100 ; 100 uA in weak inversion, 2 nV at 100 kHz
* xmfol is drawn as two halves of 50 fingers with the replica's well between them.
xmsink x nbf sx VSS sg13_hv_nmos w=200u l=2u ng=20 ; 100 uA
xrsink sx VSS VSS rppd w=2u l=23u b=0 ; 3 kOhm, cuts the sink's and its gate's noise sevenfold
xmshunt AMP x VSS VSS sg13_hv_nmos w=20u l=1u ng=2 ; 20 uA, narrow so X sits high enough for the sink
xmsrc AMP IB VDD VDD sg13_hv_pmos w=1440u l=2u ng=96 ; 120 uA, two halves of 48 fingers round xmrsrc
xcx x VSS cap_cmim w=115u l=115u ; 20 p, dominant pole, near 90 deg with the channel's load

* filter output shifted up like the replica
* The window compares the filter's output with the servo's output through two alike followers, so the
* filter tracks the tap from the first volt of a supply ramp, where VCM itself is still clamped.
xmgsrc gs IB VDD VDD sg13_hv_pmos w=12u l=2u ; 1 uA
xmgs VSS gin gs gs sg13_hv_pmos w=16u l=1u

* window comparator, filter below the tap
xwl1 wld gs wls VSS sg13_hv_nmos w=4u l=1u m=4 ; 4:1 trips at n UT ln 4, about 50 mV at tt
xwl2 wlo REP wls VSS sg13_hv_nmos w=4u l=1u
xwlt wls nb VSS VSS sg13_hv_nmos w=4u l=2u ; 2 uA, fast against the routes' 0.25 pF on wld and wlo
xwlp1 wld wld VDD VDD sg13_hv_pmos w=1u l=4u
xwlp2 wlo wld VDD VDD sg13_hv_pmos w=1u l=4u

* window comparator, filter above the tap
xwh1 whd REP whs VSS sg13_hv_nmos w=4u l=1u m=4
xwh2 who gs whs VSS sg13_hv_nmos w=4u l=1u
xwht whs nb VSS VSS sg13_hv_nmos w=4u l=2u
xwhp1 whd whd VDD VDD sg13_hv_pmos w=1u l=4u
xwhp2 who whd VDD VDD sg13_hv_pmos w=1u l=4u
xhin whon who VDD VDD sg13_hv_pmos w=1u l=1u ; inverts the high-side output
xhinn whon who hsink VSS sg13_hv_nmos w=1u l=1u
xhins hsink nb VSS VSS sg13_hv_nmos w=4u l=2u ; starves the inverter while the bias is off

* filter precharge, 10 uA into each capacitor towards the window
* The capacitors slew at 0.17 V/us, so the comparators' delay overshoots the window by far less than its
* width. At 40 uA the extracted block ran in a limit cycle of 1 V at VCM after a 10 us supply ramp.
xpu1 pu1 IB VDD VDD sg13_hv_pmos w=120u l=2u ng=8
xpus1 f1 wlo pu1 VDD sg13_hv_pmos w=4u l=2u
xpu2 pu2 IB VDD VDD sg13_hv_pmos w=120u l=2u ng=8
xpus2 gin wlo pu2 VDD sg13_hv_pmos w=4u l=2u
xpu3 pu3 IB VDD VDD sg13_hv_pmos w=120u l=2u ng=8
xpus3 f2 wlo pu3 VDD sg13_hv_pmos w=4u l=2u
xpd1 pd1 nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xpds1 f1 whon pd1 VSS sg13_hv_nmos w=4u l=2u
xpd2 pd2 nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xpds2 gin whon pd2 VSS sg13_hv_nmos w=4u l=2u
xpd3 pd3 nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xpds3 f2 whon pd3 VSS sg13_hv_nmos w=4u l=2u

.ends
