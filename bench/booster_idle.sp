* Zero-input charge of the drawn booster into VOUT held at 0.9 V, with clkdrv, bias and scnet from their sheets

.include build/xschem/clkdrv.spice
.include build/xschem/bias.spice
.include build/xschem/scnet.spice

* supply and bias
vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg

* clocks through 100 ohm with 1 ns edges, PD and RST low, READY high
vphi1 phi1_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1 phi1_source PHI1 100
vphi2 phi2_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2 phi2_source PHI2 100
vpd pd_source 0 0
rpd pd_source PD 100
vrst rst_source 0 0
rrst rst_source RST 100
vready ready_source 0 {vdd}
rready ready_source READY 100

* VIN at VCM, x and VOUT held at VCM
vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 0.9
rvin vin_source VIN 200
vx x 0 0.9
vhold VOUT 0 0.9
cvout VOUT 0 0.5p

xclk VDD 0 PHI1 PHI2 PD RST READY itime sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db reset resetb arm tout clkdrv
xbias VDD 0 IBIAS sleep sleepb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xscnet VDD 0 VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db reset resetb scnet
xdut VDD 0 VIN VCM VOUT ibp ibn sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster

.options reltol=1e-4
.save i(vhold)

.control
tran 0.05n 612n

* charge into VOUT over the third phi2, from PHI2's rising edge to the next PHI1
meas tran q_idle integ i(vhold) from=510.5n to=610.5n
let q_idle_fc = q_idle * 1e15
print q_idle_fc
.endc
.end
