* bhima_core with the booster's arm on VSS and RST and READY from the bench: 0.9 -> 0.55 -> 1.05 -> 0.55 and one idle cycle
.include spice/bhima_core.spice

* bhima_core as wired in spice/, except that the booster's arm is on VSS
.subckt bhima_core_unboosted VDD VSS VIN VCM IBIAS PHI1 PHI2 PD RST READY VOUT
xclk VDD VSS PHI1 PHI2 PD RST READY itime sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db reset resetb arm tout clkdrv
xbias VDD VSS IBIAS sleep sleepb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota VDD VSS VCM x VOUT vbn vbp vcn vcp vrefp vrefn vclampp vclampn sleep sleepb aux_p aux_p aux_n aux_n ota
xscnet VDD VSS VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db reset resetb scnet
xbooster VDD VSS VIN VCM VOUT ibp ibn sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db VSS tout booster

cw_x x VSS 10f
cw_vout VOUT VSS 20f
cw_vin VIN VSS 20f
cw_vcm VCM VSS 20f
cw_p1 p1 VSS 15f
cw_p1b p1b VSS 15f
cw_p1d p1d VSS 15f
cw_p1db p1db VSS 15f
cw_p2 p2 VSS 15f
cw_p2b p2b VSS 15f
cw_p2d p2d VSS 15f
cw_p2db p2db VSS 15f
cw_arm arm VSS 5f
cw_tout tout VSS 5f
.ends bhima_core_unboosted

vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg

vphi1 phi1_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1 phi1_source PHI1 100
vphi2 phi2_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2 phi2_source PHI2 100
vpd PD 0 0

* RST falls one period before READY rises, both at PHI1 edges as the sequencer gives them
vrst rst_source 0 pwl(0 {vdd} 210n {vdd} 211n 0)
rrst rst_source RST 100
vready ready_source 0 pwl(0 0 410n 0 411n {vdd})
rready ready_source READY 100

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 pwl(0 1.025 410n 1.025 411n 0.8125 610n 0.8125 611n 1.025 810n 1.025 811n 0.775
+ 1010n 0.775 1011n 0.9)
rvin vin_source VIN 200

xdut VDD 0 VIN VCM IBIAS PHI1 PHI2 PD RST READY VOUT bhima_core_unboosted
cvout VOUT 0 0.5p

.options reltol=1e-4
.save v(phi2) v(ready) v(vout) v(xdut.xbooster.en)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1220n
let en = v(xdut.xbooster.en)
wrdata network.dat phi2 ready vout en
.endc
.end
