* Input-referred noise of the integrator in phi2 with the booster idle, with kT/C of the phi1 sample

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
vin vin_source 0 dc 0.9 ac 1
rvin vin_source VIN 200

* phi2 held, booster idle
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
varm arm 0 0
vtout tout 0 0

xbias VDD 0 IBIAS pd pdb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota VDD 0 VCM x VOUT vbn vbp vcn vcp vrefp vrefn vclampp vclampn pd pdb aux_p aux_p aux_n aux_n ota
xscnet VDD 0 VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db rst rstb scnet
xbooster VDD 0 VIN VCM VOUT ibp ibn pd pdb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster
cload VOUT 0 0.5p
vitime itime VDD 0

* DC path for x, kept out of the noise because the real integrator has none
rdc x VOUT 1g noisy=0

* the noise analysis finds its own operating point, which needs a start near VCM
.nodeset v(x)=0.9 v(VOUT)=0.9

* the simulator's temperature, for kT/C
btemp temperature 0 v=temper
rtemp temperature 0 1meg noisy=0

.control
op
let temp_c = v(temperature)
let ktc_uvrms = sqrt(1.380649e-23 * (temp_c + 273.15) / 2e-12) * 1e6
print temp_c ktc_uvrms
set ktc = "$&ktc_uvrms"

noise v(VOUT) vin dec 20 10 10g 1
setplot noise2
let vin_phi2_uvrms = onoise_total / 4 * 1e6
let vin_uvrms = sqrt(vin_phi2_uvrms^2 + $ktc^2)
print vin_phi2_uvrms vin_uvrms

* each contributor's integrated output noise, summed by block in measure.noise
set filetype=ascii
write noise_shares.raw
.endc
.end
