* OTA loop gain in the phi2, phi1 and reset networks, and its two auxiliary loops, each broken by Tian's method
.param phase1=0 phase2=1 reset=0

* supply and bias
vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg
vpd pd 0 0
vpdb pdb 0 {vdd}

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 0.9
rvin vin_source VIN 200

* phases held by DC sources, booster idle
vp1 p1 0 {vdd*phase1}
vp1b p1b 0 {vdd*(1-phase1)}
vp1d p1d 0 {vdd*phase1}
vp1db p1db 0 {vdd*(1-phase1)}
vp2 p2 0 {vdd*phase2}
vp2b p2b 0 {vdd*(1-phase2)}
vp2d p2d 0 {vdd*phase2}
vp2db p2db 0 {vdd*(1-phase2)}
vrst rst 0 {vdd*reset}
vrstb rstb 0 {vdd*(1-reset)}
varm arm 0 0
vtout tout 0 0

xbias VDD 0 IBIAS pd pdb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota VDD 0 VCM x oo vbn vbp vcn vcp vrefp vrefn vclampp vclampn pd pdb aux_p cascode_p aux_n cascode_n ota
xscnet VDD 0 VIN VCM x load p1 p1b p1d p1db p2 p2b p2d p2db rst rstb scnet
xbooster VDD 0 VIN VCM load ibp ibn pd pdb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster
cload load 0 0.5p

* clkdrv's timing diode stands on itime in the macro, so the sink only needs a high drain here
vitime itime VDD 0

* probes with their positive terminals on the load side: the OTA output, and each auxiliary output
* with the gate of the cascode that it holds
vinj load oo dc 0 ac 0
iinj 0 load dc 0 ac 0
vinjp cascode_p aux_p dc 0 ac 0
iinjp 0 cascode_p dc 0 ac 0
vinjn cascode_n aux_n dc 0 ac 0
iinjn 0 cascode_n dc 0 ac 0

* x has no DC path of its own in phi1 and phi2, so a large resistor across CI sets it near VCM
rdc x load 1g

.control
set wr_singlescale
set wr_vecnames

* phi2
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0

* phi1
alterparam phase1 = 1
alterparam phase2 = 0
reset
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0

* reset, with C1 on VCM as in the phi1 half of a reset period
alterparam reset = 1
reset
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0
.endc
.end
