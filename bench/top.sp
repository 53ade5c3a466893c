* bhima from PD falling: wake-up, then 0.9 -> 0.55 -> 1.05 -> 0.55 -> 0.75 -> 1.25 -> 0.75 and one idle cycle
.include spice/bhima_core.spice
.include spice/bhima.spice

* supply, and the chip's bias generator, which sleeps while PD is high
vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS pwl(0 0 350n 0 351n 10u)
rbias vbg IBIAS 10meg

* clocks and PD through 100 ohm, 1 ns edges
vphi1 phi1_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1 phi1_source PHI1 100
vphi2 phi2_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2 phi2_source PHI2 100
vpd pd_source 0 pwl(0 {vdd} 350n {vdd} 351n 0)
rpd pd_source PD 100

* VCM + 0.125 V through wake-up, then one level a cycle from the PHI1 edge at which READY is due
vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 pwl(0 1.025 1810n 1.025 1811n 0.8125 2010n 0.8125 2011n 1.025 2210n 1.025 2211n 0.775
+ 2410n 0.775 2411n 0.95 2610n 0.95 2611n 1.025 2810n 1.025 2811n 0.775 3010n 0.775 3011n 0.9)
rvin vin_source VIN 200

xdut VDD 0 VIN VCM IBIAS PHI1 PHI2 PD VOUT READY bhima
cvout VOUT 0 0.5p
cready READY 0 10f

.options reltol=1e-4
.save v(phi2) v(pd) v(ready) v(vout) v(vcm) v(xdut.xcore.xbooster.en) v(xdut.xcore.xbooster.vb) i(vdd) i(vbg)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3220n
let en = v(xdut.xcore.xbooster.en)
let isupply = -(i(vdd) + i(vbg))
wrdata top.dat phi2 pd ready vout vcm en isupply

* booster reference at idle, in the phi1 before the first step
meas tran vb avg v(xdut.xcore.xbooster.vb) from=1820n to=1900n
let vb_mv = vb * 1000
print vb_mv
.endc
.end
