* bhima_core: the five analog leaves of the integrator, with RST and READY as ports

.subckt bhima_core VDD VSS VIN VCM IBIAS PHI1 PHI2 PD RST READY VOUT

* ngspice ignores case, so no inner net may share a port's name (rst would be RST)
xclk VDD VSS PHI1 PHI2 PD RST READY itime sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db reset resetb arm tout clkdrv
xbias VDD VSS IBIAS sleep sleepb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
* each auxiliary output and the cascode gate that it holds are two ports of the OTA, tied here, so that
* the ota_ac bench can break those loops between them
xota VDD VSS VCM x VOUT vbn vbp vcn vcp vrefp vrefn vclampp vclampn sleep sleepb aux_p aux_p aux_n aux_n ota
xscnet VDD VSS VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db reset resetb scnet
xbooster VDD VSS VIN VCM VOUT ibp ibn sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster

* estimated wire loads between the blocks, dropped once the core is drawn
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
.ends bhima_core
