* bhima beside a copy with the booster's arm on VSS, both through top's wake-up and step sequence
.include spice/bhima_core.spice
.include spice/bhima.spice

* bhima_core and bhima as wired in spice/, except that the booster's arm is on VSS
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

.subckt bhima_unboosted VDD VSS VIN VCM IBIAS PHI1 PHI2 PD VOUT READY
xcore VDD VSS VIN VCM IBIAS PHI1 PHI2 PD rst READY VOUT bhima_core_unboosted
xseq VDD VSS PHI1 PD rst READY seq
cw_rst rst VSS 5f
.ends bhima_unboosted

* Each macro has its own supply, bias, clocks, PD, VCM, VIN and load, as in the top bench.
* VIN is VCM + 0.125 V through wake-up, then one level a cycle from the PHI1 edge at which READY is due.
vdd_boosted VDD_BOOSTED 0 {vdd}
vbg_boosted vbg_boosted 0 {vdd}
ibias_boosted vbg_boosted IBIAS_BOOSTED pwl(0 0 350n 0 351n 10u)
rbias_boosted vbg_boosted IBIAS_BOOSTED 10meg

vphi1_boosted phi1_boosted_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1_boosted phi1_boosted_source PHI1_BOOSTED 100
vphi2_boosted phi2_boosted_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2_boosted phi2_boosted_source PHI2_BOOSTED 100
vpd_boosted pd_boosted_source 0 pwl(0 {vdd} 350n {vdd} 351n 0)
rpd_boosted pd_boosted_source PD_BOOSTED 100

vcm_boosted vcm_boosted_source 0 0.9
rvcm_boosted vcm_boosted_source VCM_BOOSTED 100
cvcm_boosted VCM_BOOSTED 0 20p
vin_boosted vin_boosted_source 0 pwl(0 1.025 1810n 1.025 1811n 0.8125 2010n 0.8125 2011n 1.025 2210n 1.025
+ 2211n 0.775 2410n 0.775 2411n 0.95 2610n 0.95 2611n 1.025 2810n 1.025 2811n 0.775 3010n 0.775 3011n 0.9)
rvin_boosted vin_boosted_source VIN_BOOSTED 200

xboosted VDD_BOOSTED 0 VIN_BOOSTED VCM_BOOSTED IBIAS_BOOSTED PHI1_BOOSTED PHI2_BOOSTED PD_BOOSTED VOUT_BOOSTED
+ READY_BOOSTED bhima
cvout_boosted VOUT_BOOSTED 0 0.5p
cready_boosted READY_BOOSTED 0 10f

vdd_unboosted VDD_UNBOOSTED 0 {vdd}
vbg_unboosted vbg_unboosted 0 {vdd}
ibias_unboosted vbg_unboosted IBIAS_UNBOOSTED pwl(0 0 350n 0 351n 10u)
rbias_unboosted vbg_unboosted IBIAS_UNBOOSTED 10meg

vphi1_unboosted phi1_unboosted_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1_unboosted phi1_unboosted_source PHI1_UNBOOSTED 100
vphi2_unboosted phi2_unboosted_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2_unboosted phi2_unboosted_source PHI2_UNBOOSTED 100
vpd_unboosted pd_unboosted_source 0 pwl(0 {vdd} 350n {vdd} 351n 0)
rpd_unboosted pd_unboosted_source PD_UNBOOSTED 100

vcm_unboosted vcm_unboosted_source 0 0.9
rvcm_unboosted vcm_unboosted_source VCM_UNBOOSTED 100
cvcm_unboosted VCM_UNBOOSTED 0 20p
vin_unboosted vin_unboosted_source 0 pwl(0 1.025 1810n 1.025 1811n 0.8125 2010n 0.8125 2011n 1.025 2210n 1.025
+ 2211n 0.775 2410n 0.775 2411n 0.95 2610n 0.95 2611n 1.025 2810n 1.025 2811n 0.775 3010n 0.775 3011n 0.9)
rvin_unboosted vin_unboosted_source VIN_UNBOOSTED 200

xunboosted VDD_UNBOOSTED 0 VIN_UNBOOSTED VCM_UNBOOSTED IBIAS_UNBOOSTED PHI1_UNBOOSTED PHI2_UNBOOSTED PD_UNBOOSTED
+ VOUT_UNBOOSTED READY_UNBOOSTED bhima_unboosted
cvout_unboosted VOUT_UNBOOSTED 0 0.5p
cready_unboosted READY_UNBOOSTED 0 10f

* the boosted macro's booster output current, for the datasheet's plot
* The steering switches MPOUT and MNOUT are read from probe replicas of their size outside the booster, because
* extraction numbers the booster's devices afresh and keeps only its net names. The replicas' terminals are ideal
* copies of the booster's node voltages, so they draw nothing from it. They do join the time-step control, which
* moves the printed settling times by a few hundredths of a ns.
ecopy_boost_out copy_boost_out 0 VOUT_BOOSTED 0 1
ecopy_boost_vdd copy_boost_vdd 0 VDD_BOOSTED 0 1
ecopy_boost_en copy_boost_en 0 xboosted.xcore.xbooster.en 0 1
ecopy_boost_enb copy_boost_enb 0 xboosted.xcore.xbooster.enb 0 1
ecopy_boost_pdrain copy_boost_pdrain 0 xboosted.xcore.xbooster.pdrain 0 1
ecopy_boost_ndrain copy_boost_ndrain 0 xboosted.xcore.xbooster.ndrain 0 1
xreplica_mpout copy_boost_out copy_boost_enb copy_boost_pdrain copy_boost_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xreplica_mnout copy_boost_out copy_boost_en copy_boost_ndrain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362

.options reltol=1e-4
.save v(phi2_boosted) v(ready_boosted) v(vout_boosted) v(xboosted.xcore.xbooster.en)
+ v(phi2_unboosted) v(ready_unboosted) v(vout_unboosted) v(xunboosted.xcore.xbooster.en) i(ecopy_boost_out)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3220n
let en_boosted = v(xboosted.xcore.xbooster.en)
let en_unboosted = v(xunboosted.xcore.xbooster.en)
let iboost_boosted = i(ecopy_boost_out)
wrdata unboost.dat phi2_boosted ready_boosted vout_boosted en_boosted phi2_unboosted ready_unboosted vout_unboosted en_unboosted
+ iboost_boosted
.endc
.end
