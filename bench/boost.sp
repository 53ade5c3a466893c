* booster with clkdrv, bias and scnet, VOUT held at 0.9 V: idle and step charge, detector, time constant

* supply and bias
* The booster has a supply source of its own so that its current can be read.
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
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

* inputs
* VIN moves in mid phi2, so each phi1 samples one level. The phases at 510 ns and 910 ns integrate zero,
* 710 ns +0.125 V, 1110 ns -0.125 V, 1310 ns +5 mV and 1510 ns -5 mV.
vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 pwl(0 0.9 560n 0.9 561n 1.025 760n 1.025 761n 0.9 960n 0.9 961n 0.775 1160n 0.775 1161n 0.905
+ 1360n 0.905 1361n 0.895)
rvin vin_source VIN 200

* held nodes
* scnet loads the phase lines and VIN as in the core, with x held at VCM in place of the OTA.
* VOUT is held at 0.9 V, so the booster's charge is the integral of the current into vhold.
vx x 0 0.9
vhold VOUT 0 0.9
cvout VOUT 0 0.5p

xclk VDD 0 PHI1 PHI2 PD RST READY itime sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db reset resetb arm tout clkdrv
xbias VDD 0 IBIAS sleep sleepb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xscnet VDD 0 VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db reset resetb scnet
xdut VDDB 0 VIN VCM VOUT ibp ibn sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster

.options reltol=1e-4
.save i(vhold) i(vddb) v(phi2) v(tout) v(xdut.en) v(xdut.done) v(xdut.close3) v(xdut.a) v(xdut.vb) v(xdut.cbottom)
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xs3n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xs3p.msky130_fd_pr__pfet_01v8_lvt[gds]

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 1615n

* waveforms for measure.boost
* M1 and M3 are two units each, so their currents and transconductances are the sums of both.
let i1 = @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm1 = @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3 = @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let phi2 = v(phi2)
let tout = v(tout)
let en = v(xdut.en)
let done = v(xdut.done)
let close3 = v(xdut.close3)
let a = v(xdut.a)
let cbottom = v(xdut.cbottom)
let out = i(vhold)
wrdata boost.dat phi2 tout en done close3 a cbottom out i1 i3 gm1 gm3

* charge into VOUT in each phi2, from PHI2's rising edge to the next PHI1
meas tran q_idle integ i(vhold) from=510.5n to=610.5n
meas tran q_idle_second integ i(vhold) from=910.5n to=1010.5n
meas tran q_up integ i(vhold) from=710.5n to=810.5n
meas tran q_down integ i(vhold) from=1110.5n to=1210.5n
meas tran q_small integ i(vhold) from=1310.5n to=1410.5n
meas tran q_small_down integ i(vhold) from=1510.5n to=1610.5n
let q_idle_fc = q_idle * 1e15
let q_idle_second_fc = q_idle_second * 1e15
let q_small_fc = q_small * 1e15
let q_small_down_fc = q_small_down * 1e15
let charge_up_pct = 100 * q_up / 0.25p
let charge_down_pct = -100 * q_down / 0.25p
let charge_pct = charge_up_pct
if charge_down_pct < charge_pct
  let charge_pct = charge_down_pct
end
print q_idle_fc q_idle_second_fc q_small_fc q_small_down_fc charge_up_pct charge_down_pct charge_pct

* idle point late in the zero-input phi2, with the outputs off
meas tran vb_idle find v(xdut.vb) at=600n
meas tran a_idle find v(xdut.a) at=600n
let vb_mv = vb_idle * 1000
let a_mv = a_idle * 1000
meas tran vds1 find @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vds] at=600n
meas tran vdsat1 find @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=600n
meas tran vds2 find @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vds] at=600n
meas tran vdsat2 find @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=600n
meas tran vds3 find @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsat3 find @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
meas tran vds4 find @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsat4 find @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
meas tran vdsf find @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsatf find @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
let sat_m1_mv = (abs(vds1) - abs(vdsat1)) * 1000
let sat_m2_mv = (abs(vds2) - abs(vdsat2)) * 1000
let sat_m3_mv = (abs(vds3) - abs(vdsat3)) * 1000
let sat_m4_mv = (abs(vds4) - abs(vdsat4)) * 1000
let sat_feed_mv = (abs(vdsf) - abs(vdsatf)) * 1000
let sat_min_mv = sat_m1_mv
if sat_m2_mv < sat_min_mv
  let sat_min_mv = sat_m2_mv
end
if sat_m3_mv < sat_min_mv
  let sat_min_mv = sat_m3_mv
end
if sat_m4_mv < sat_min_mv
  let sat_min_mv = sat_m4_mv
end
if sat_feed_mv < sat_min_mv
  let sat_min_mv = sat_feed_mv
end
print vb_mv a_mv sat_min_mv sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_feed_mv

* equation (3) of the technique at the same point
* C2 is its drawn 250 fF, and 1/gm is the larger of M1's and M3's, each the sum of its two units.
meas tran gs2n find @m.xdut.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs2p find @m.xdut.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gs3n find @m.xdut.xs3n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs3p find @m.xdut.xs3p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gm1_idle find gm1 at=600n
meas tran gm3_idle find gm3 at=600n
let rs2_ohm = 1 / (gs2n + gs2p)
let rs3_ohm = 1 / (gs3n + gs3p)
let rgm_ohm = 1 / gm1_idle
if 1 / gm3_idle > rgm_ohm
  let rgm_ohm = 1 / gm3_idle
end
let tau_calc_ns = 250f * (rs2_ohm + rs3_ohm + rgm_ohm) * 1e9
print tau_calc_ns rs2_ohm rs3_ohm rgm_ohm

* booster supply in phi1, with the outputs off
meas tran iq avg i(vddb) from=820n to=900n
let iq_ua = -iq * 1e6
print iq_ua
.endc
.end
