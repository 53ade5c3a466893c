* bhima_core with RST and READY from the bench: 0.9 -> 0.65 -> 1.15 -> 0.65 -> 0.67 -> 0.65 -> 1.24 -> 1.22 -> 1.24 -> 0.65
.include spice/bhima_core.spice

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
vin vin_source 0 pwl(0 1.025 410n 1.025 411n 0.8375 610n 0.8375 611n 1.025 810n 1.025 811n 0.775
+ 1010n 0.775 1011n 0.905 1210n 0.905 1211n 0.895 1410n 0.895 1411n 1.0475 1610n 1.0475 1611n 0.895
+ 1810n 0.895 1811n 0.905 2010n 0.905 2011n 0.7525 2210n 0.7525 2211n 0.9)
rvin vin_source VIN 200

xdut VDD 0 VIN VCM IBIAS PHI1 PHI2 PD RST READY VOUT bhima_core
cvout VOUT 0 0.5p

* 0.1% of the 20 mV steps is 20 uV, which the default tolerance would not resolve
.options reltol=1e-5
.save v(phi2) v(ready) v(vout) v(xdut.xbooster.en)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2420n
let en = v(xdut.xbooster.en)
wrdata mc.dat phi2 ready vout en
.endc
.end
