* booster with clkdrv, bias and scnet: booster charge, time constant and quiescent point, VOUT held at 0.9 V

* supply and bias
* The booster has a supply source of its own so that its current can be read.
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vhalf half 0 {vdd/2}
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
* VIN moves during phi2, so each phi1 samples one level: zero input in the phi2 at 510 ns and 910 ns,
* +0.125 V in the phi2 at 710 ns and -0.125 V in the phi2 at 1110 ns.
vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 pwl(0 0.9 560n 0.9 561n 1.025 760n 1.025 761n 0.9 960n 0.9 961n 0.775)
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
.save i(vhold) i(vddb) v(half) v(arm) v(tout) v(xdut.en) v(xdut.seen) v(xdut.a) v(xdut.vb)
+ @m.xdut.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xs3n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xs3p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
tran 0.05n 1215n

* charge in each phi2, from PHI2's rising edge to the next PHI1
meas tran q_idle integ i(vhold) from=510.5n to=610.5n
meas tran q_idle2 integ i(vhold) from=910.5n to=1010.5n
meas tran q_up integ i(vhold) from=710.5n to=810.5n
meas tran q_down integ i(vhold) from=1110.5n to=1210.5n
let q_idle_fc = q_idle * 1e15
let q_idle2_fc = q_idle2 * 1e15
let charge_up_pct = 100 * q_up / 0.25p
let charge_down_pct = -100 * q_down / 0.25p
if charge_up_pct < charge_down_pct
  let charge_pct = charge_up_pct
else
  let charge_pct = charge_down_pct
end
print charge_pct charge_up_pct charge_down_pct q_idle_fc q_idle2_fc

* quiescent point late in the idle phi2, with the booster off
meas tran vb_q find v(xdut.vb) at=600n
meas tran a_q find v(xdut.a) at=600n
let vb_mv = vb_q * 1000
let a_mv = a_q * 1000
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
print vb_mv a_mv sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_feed_mv

* equation (3) of the technique at the same point
* C2 is taken as its drawn 250 fF, and 1/gm is the larger of M1's and M3's.
meas tran gs2n find @m.xdut.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs2p find @m.xdut.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gs3n find @m.xdut.xs3n.msky130_fd_pr__nfet_01v8_lvt[gds] at=600n
meas tran gs3p find @m.xdut.xs3p.msky130_fd_pr__pfet_01v8_lvt[gds] at=600n
meas tran gm1 find @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8_lvt[gm] at=600n
meas tran gm3 find @m.xdut.xm3_0.msky130_fd_pr__pfet_01v8_lvt[gm] at=600n
let rs2_ohm = 1 / (gs2n + gs2p)
let rs3_ohm = 1 / (gs3n + gs3p)
let rgm_ohm = 1 / (3 * gm1)
if 1 / (4 * gm3) > rgm_ohm
  let rgm_ohm = 1 / (4 * gm3)
end
let tau_calc_ns = 250f * (rs2_ohm + rs3_ohm + rgm_ohm) * 1e9
print tau_calc_ns rs2_ohm rs3_ohm rgm_ohm

* timeout, and en falling after PHI2's rising edge in each step
meas tran arm_up when v(arm)=v(half) rise=1 td=700n
meas tran tout_up when v(tout)=v(half) rise=1 td=700n
let timeout_ns = (tout_up - arm_up) * 1e9
meas tran en_up when v(xdut.en)=v(half) fall=1 td=715n
meas tran en_down when v(xdut.en)=v(half) fall=1 td=1115n
let en_off_up_ns = (en_up - 710.5n) * 1e9
let en_off_down_ns = (en_down - 1110.5n) * 1e9
print timeout_ns en_off_up_ns en_off_down_ns

* detector
* A 0.125 V step does not reach the 2:1 trip, so the detector is read as a flag: 1 when seen rose
* before the timeout.
meas tran seen_up max v(xdut.seen) from=710.5n to=730n
meas tran seen_down max v(xdut.seen) from=1110.5n to=1130n
meas tran half_level find v(half) at=100n
let detect_up = seen_up gt half_level
let detect_down = seen_down gt half_level
print detect_up detect_down

* booster supply, quiescent in phi1 and averaged over the idle period
meas tran iq avg i(vddb) from=420n to=500n
meas tran iavg avg i(vddb) from=410.5n to=610.5n
let iq_ua = -iq * 1e6
let iavg_ua = -iavg * 1e6
print iq_ua iavg_ua

* boost time constant
* The step's charge less the idle phi2's takes out the enable transient. tau_ns runs from PHI2's
* rising edge to 63% of that net charge, so it includes the late closing of S3.
linearize i(vhold)
let dt = time[1] - time[0]
let qsum = integ(i(vhold))
let n = floor(60n / dt)
let i_idle = floor((510.5n - time[0]) / dt)
let i_idle2 = floor((910.5n - time[0]) / dt)
let i_up = floor((710.5n - time[0]) / dt)
let i_down = floor((1110.5n - time[0]) / dt)
let net_up = (qsum[i_up, i_up + n] - qsum[i_up]) - (qsum[i_idle, i_idle + n] - qsum[i_idle])
let net_down = (qsum[i_down, i_down + n] - qsum[i_down]) - (qsum[i_idle2, i_idle2 + n] - qsum[i_idle2])
let below_up = net_up lt (0.63 * net_up[n])
let below_down = net_down gt (0.63 * net_down[n])
let tau_up_ns = mean(below_up) * length(below_up) * dt * 1e9
let tau_down_ns = mean(below_down) * length(below_down) * dt * 1e9
if tau_up_ns > tau_down_ns
  let tau_ns = tau_up_ns
else
  let tau_ns = tau_down_ns
end
print tau_ns tau_up_ns tau_down_ns
.endc
.end
