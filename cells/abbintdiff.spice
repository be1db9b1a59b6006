* abbintdiff current front end
.subckt abbintdiff IN OUT VCM IREF EN TRIM2 TRIM1 TRIM0 VDD VSS

* bias and mid-rail
xbias IREF EN ib_int ib_diff ib_vcm ib_rst VDD VSS bias
xvcm ib_vcm VCM VCM vrefl vrefh rep rep VDD VSS vcm

* integrator and reset, loop pins joined
xcore IN vint vint vint VCM VCM vrefl vrefh ib_int ib_rst VDD VSS intcore

* differentiator, loop pins joined
xdiff vint OUT OUT VCM TRIM2 TRIM1 TRIM0 ib_diff VDD VSS differentiator
.ends
