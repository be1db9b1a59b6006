* Reference current distribution
.subckt bias IREF EN IB_INT IB_DIFF IB_VCM IB_RST VDD VSS

* enable inverter
xmeninp enb EN VDD VDD sg13_hv_pmos w=2u l=0.4u
xmeninn enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* reference
* xrcas is written as the layout's 18 stripes, which simulate the same 40 kOhm as l=308u. The
* extraction counts each bend of a 2 um stripe as 4.2 um, so the straight length would miss LVS by 10 %.
xrcas IREF mirror VSS rppd w=2u l=14.895u b=17 ; 40 kOhm, 0.4 V of drain headroom for the mirror
xmrefc mirror IREF sref VSS sg13_hv_nmos w=20u l=1u ng=10 ; cascode, its gate on IREF
xmref sref mirror VSS VSS sg13_hv_nmos w=20u l=4u ng=10 ; 2 um fingers, so the 1 uA copy is one finger

* integrator output
xmintc IB_INT IREF sint VSS sg13_hv_nmos w=20u l=1u ng=10
xmint sint mirror VSS VSS sg13_hv_nmos w=20u l=4u ng=10

* differentiator output
xmdiffc IB_DIFF IREF sdiff VSS sg13_hv_nmos w=20u l=1u ng=10
xmdiff sdiff mirror VSS VSS sg13_hv_nmos w=20u l=4u ng=10

* mid-rail output
xmvcmc IB_VCM IREF svcm VSS sg13_hv_nmos w=20u l=1u ng=10
xmvcm svcm mirror VSS VSS sg13_hv_nmos w=20u l=4u ng=10

* reset output
xmrstc IB_RST IREF srst VSS sg13_hv_nmos w=2u l=1u
xmrst srst mirror VSS VSS sg13_hv_nmos w=2u l=4u

* dummies at the row ends
xmdl VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u
xmdr VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u
xmdcl VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
xmdcr VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
xmrsto srst VSS VSS VSS sg13_hv_nmos w=2u l=4u ; off, shares xmrst's drain strip, since 41 fingers in one row cannot all end on VSS

* disable switches
xmoffref IREF enb VSS VSS sg13_hv_nmos w=4u l=0.45u ; 10 uA at a few mV
xmoffmirror mirror enb VSS VSS sg13_hv_nmos w=2u l=0.45u

* PMOS bias lines parked at VDD while disabled, so no diode floats down
xmoffint IB_INT EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmoffdiff IB_DIFF EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmoffvcm IB_VCM EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmoffrst IB_RST EN VDD VDD sg13_hv_pmos w=1u l=0.4u
.ends
