* booster with clkdrv, bias and scnet, VOUT held: idle and step charge, detector, time constant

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
* 710 ns +0.125 V, 1110 ns -0.125 V, 1310 ns +5 mV and 1510 ns -5 mV, all with VOUT at 0.9 V. At the bottom of
* the range, 1710 ns integrates zero and 1910 ns -0.125 V, and at the top 2110 ns zero and 2310 ns +0.125 V.
vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 pwl(0 0.9 560n 0.9 561n 1.025 760n 1.025 761n 0.9 960n 0.9 961n 0.775 1160n 0.775 1161n 0.905
+ 1360n 0.905 1361n 0.895 1560n 0.895 1561n 0.9 1760n 0.9 1761n 0.775 1960n 0.775 1961n 0.9 2160n 0.9 2161n 1.025)
rvin vin_source VIN 200

* held nodes
* scnet loads the phase lines and VIN as in the core, with x held at VCM in place of the OTA.
* VOUT is held, so the booster's charge is the integral of the current into vhold. A step's charge depends on
* where VOUT ends, because the booster's output drains sit near VCM while it is idle and join VOUT when it is
* enabled. Each step at a range end therefore holds VOUT at the level that the step ends at, and VOUT moves in
* phi1, while the outputs are steered to VCM.
vx x 0 0.9
vhold VOUT 0 pwl(0 0.9 1620n 0.9 1630n 0.55 2020n 0.55 2030n 1.25)
cvout VOUT 0 0.5p

xclk VDD 0 PHI1 PHI2 PD RST READY itime sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db reset resetb arm tout clkdrv
xbias VDD 0 IBIAS sleep sleepb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xscnet VDD 0 VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db reset resetb scnet
xdut VDDB 0 VIN VCM VOUT ibp ibn sleep sleepb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster

* copies of the booster's nets
* Each device that the bench reads is a probe replica of its size outside the booster, because extraction
* numbers the booster's devices afresh and keeps only its net names. The replicas' terminals are ideal copies of
* the booster's node voltages, so they draw nothing from it.
ecopy_gp copy_gp 0 xdut.gp 0 1
ecopy_ngate copy_ngate 0 xdut.ngate 0 1
ecopy_a copy_a 0 xdut.a 0 1
ecopy_gn copy_gn 0 xdut.gn 0 1
ecopy_vp copy_vp 0 xdut.vp 0 1
ecopy_vb copy_vb 0 xdut.vb 0 1
ecopy_nreplica copy_nreplica 0 xdut.nreplica 0 1
ecopy_ibp copy_ibp 0 ibp 0 1
ecopy_VDD copy_VDD 0 VDDB 0 1
ecopy_ctop copy_ctop 0 xdut.ctop 0 1
ecopy_p2 copy_p2 0 p2 0 1
ecopy_p2b copy_p2b 0 p2b 0 1
ecopy_cbottom copy_cbottom 0 xdut.cbottom 0 1
ecopy_close3 copy_close3 0 xdut.close3 0 1
ecopy_VCM copy_VCM 0 VCM 0 1
ecopy_close3b copy_close3b 0 xdut.close3b 0 1

* probe replicas of M1 to M4, the feed source and the switches S2 and S3
xreplica_m1_0 copy_gp copy_ngate copy_a copy_a sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica_m1_1 copy_gp copy_ngate copy_a copy_a sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica_m3_0 copy_gn copy_vp copy_a copy_a sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xreplica_m3_1 copy_gn copy_vp copy_a copy_a sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xreplica_m2_0 copy_ngate copy_ngate copy_vb copy_vb sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica_m4_0 copy_nreplica copy_vp copy_vb copy_vb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xreplica_mfeed copy_ngate copy_ibp copy_VDD copy_VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xreplica_s2n copy_ctop copy_p2 copy_a 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica_s2p copy_ctop copy_p2b copy_a copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322
xreplica_s3n copy_cbottom copy_close3 copy_VCM 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xreplica_s3p copy_cbottom copy_close3b copy_VCM copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181

* one unit of C1 and C2 on a ramp of its own
* The MIM capacitance moves with the corner's cap setting by about 13%, C1 and C2 together, so each step's charge
* is set against the corner's C1 times the input step. The unit's current from 1.2 ns to 1.8 ns gives its capacitance.
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
vunit unit_top 0 pwl(0 0 1n 0 2n 1)

.options reltol=1e-4
.save i(vhold) i(vddb) i(vunit) v(phi2) v(tout) v(xdut.en) v(xdut.done) v(xdut.close3) v(xdut.a) v(xdut.vb) v(xdut.cbottom)
+ @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreplica_m1_1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xreplica_m3_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xreplica_m1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xreplica_m3_1.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xreplica_m2_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_m2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xreplica_m4_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_m4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xreplica_mfeed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_mfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xreplica_s2n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xreplica_s2p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xreplica_s3n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xreplica_s3p.msky130_fd_pr__pfet_01v8_lvt[gds]

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 2415n

* waveforms for measure.boost
* M1 and M3 are two units each, so their currents and transconductances are the sums of both.
let i1 = @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreplica_m1_1.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xreplica_m3_1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm1 = @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xreplica_m1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3 = @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xreplica_m3_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let phi2 = v(phi2)
let tout = v(tout)
let en = v(xdut.en)
let done = v(xdut.done)
let close3 = v(xdut.close3)
let a = v(xdut.a)
let cbottom = v(xdut.cbottom)
let out = i(vhold)
let unit = i(vunit)
wrdata boost.dat phi2 tout en done close3 a cbottom out i1 i3 gm1 gm3 unit

* C1 at this corner, eight units, and the charge of a 0.125 V input step through it
meas tran unit_current avg i(vunit) from=1.2n to=1.8n
let unit_ff = -unit_current * 1e-9 * 1e15
let step_charge = 8 * unit_ff * 1e-15 * 0.125
print unit_ff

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
let charge_up_pct = 100 * q_up / step_charge
let charge_down_pct = -100 * q_down / step_charge
print q_idle_fc q_idle_second_fc q_small_fc q_small_down_fc charge_up_pct charge_down_pct

* the same at the range ends, each step held at the level that it ends at
meas tran q_idle_bottom integ i(vhold) from=1710.5n to=1810.5n
meas tran q_bottom integ i(vhold) from=1910.5n to=2010.5n
meas tran q_idle_top integ i(vhold) from=2110.5n to=2210.5n
meas tran q_top integ i(vhold) from=2310.5n to=2410.5n
let q_idle_bottom_fc = q_idle_bottom * 1e15
let q_idle_top_fc = q_idle_top * 1e15
let charge_bottom_pct = -100 * q_bottom / step_charge
let charge_top_pct = 100 * q_top / step_charge
let charge_ends_pct = charge_bottom_pct
if charge_top_pct < charge_ends_pct
  let charge_ends_pct = charge_top_pct
end
print q_idle_bottom_fc q_idle_top_fc charge_bottom_pct charge_top_pct charge_ends_pct

* the smallest share of the four 0.125 V steps
let charge_pct = charge_ends_pct
if charge_up_pct < charge_pct
  let charge_pct = charge_up_pct
end
if charge_down_pct < charge_pct
  let charge_pct = charge_down_pct
end
print charge_pct

* idle point late in the zero-input phi2, with the outputs off
meas tran vb_idle find v(xdut.vb) at=600n
meas tran a_idle find v(xdut.a) at=600n
let vb_mv = vb_idle * 1000
let a_mv = a_idle * 1000
meas tran vds1 find @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[vds] at=600n
meas tran vdsat1 find @m.xreplica_m1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=600n
meas tran vds2 find @m.xreplica_m2_0.msky130_fd_pr__nfet_01v8_lvt[vds] at=600n
meas tran vdsat2 find @m.xreplica_m2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=600n
meas tran vds3 find @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsat3 find @m.xreplica_m3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
meas tran vds4 find @m.xreplica_m4_0.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsat4 find @m.xreplica_m4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
meas tran vdsf find @m.xreplica_mfeed.msky130_fd_pr__pfet_01v8_lvt[vds] at=600n
meas tran vdsatf find @m.xreplica_mfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=600n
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
* C2 is one unit at this corner, and 1/gm is the larger of M1's and M3's, each the sum of its two units.
meas tran gs2n find @m.xreplica_s2n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs2p find @m.xreplica_s2p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gs3n find @m.xreplica_s3n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs3p find @m.xreplica_s3p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gm1_idle find gm1 at=600n
meas tran gm3_idle find gm3 at=600n
let rs2_ohm = 1 / (gs2n + gs2p)
let rs3_ohm = 1 / (gs3n + gs3p)
let rgm_ohm = 1 / gm1_idle
if 1 / gm3_idle > rgm_ohm
  let rgm_ohm = 1 / gm3_idle
end
let tau_calc_ns = unit_ff * 1e-15 * (rs2_ohm + rs3_ohm + rgm_ohm) * 1e9
print tau_calc_ns rs2_ohm rs3_ohm rgm_ohm

* booster supply in phi1, with the outputs off
meas tran iq avg i(vddb) from=820n to=900n
let iq_ua = -iq * 1e6
print iq_ua
.endc
.end
