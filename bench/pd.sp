* bhima in power-down with the clocks running, the sequencer alone for its share, and VOUT held from 1.15 V and 0.65 V
.include spice/bhima_core.spice
.include spice/bhima.spice

* power-down current: bhima with PD high from the start
vdd VDD 0 {vdd}
vseq VDDSEQ 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 0
rbias vbg IBIAS 10meg

vphi1 phi1_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1 phi1_source PHI1 100
vphi2 phi2_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2 phi2_source PHI2 100
vpd pd_source 0 {vdd}
rpd pd_source PD 100

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 0.9
rvin vin_source VIN 200

xdut VDD 0 VIN VCM IBIAS PHI1 PHI2 PD VOUT READY bhima
cvout VOUT 0 0.5p
cready READY 0 10f

* the same sequencer on a supply of its own, loaded as in the macro
xseq VDDSEQ 0 PHI1 PD seq_rst seq_ready seq
crst seq_rst 0 10f
cseqready seq_ready 0 20f

* Hold from 1.15 V and from 0.65 V: two bhima_core with RST and READY from the bench, as the sequencer gives them.
* RST falls at 210 ns and READY rises at 410 ns. VIN steps VOUT from 0.9 V in the phi2 at 510 ns and is then held
* at VCM. PD rises at 758 ns, in the middle of the phi2 at 710 ns, and RST rises and READY falls with it.
vdd_high VDD_HIGH 0 {vdd}
vbg_high vbg_high 0 {vdd}
ibias_high vbg_high IBIAS_HIGH pwl(0 10u 758n 10u 759n 0)
rbias_high vbg_high IBIAS_HIGH 10meg

vphi1_high phi1_high_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1_high phi1_high_source PHI1_HIGH 100
vphi2_high phi2_high_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2_high phi2_high_source PHI2_HIGH 100
vpd_high pd_high_source 0 pwl(0 0 758n 0 759n {vdd})
rpd_high pd_high_source PD_HIGH 100
vrst_high rst_high_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 758n 0 759n {vdd})
rrst_high rst_high_source RST_HIGH 100
vready_high ready_high_source 0 pwl(0 0 410n 0 411n {vdd} 758n {vdd} 759n 0)
rready_high ready_high_source READY_HIGH 100

vcm_high vcm_high_source 0 0.9
rvcm_high vcm_high_source VCM_HIGH 100
cvcm_high VCM_HIGH 0 20p
vin_high vin_high_source 0 pwl(0 0.9 410n 0.9 411n 0.9625 610n 0.9625 611n 0.9)
rvin_high vin_high_source VIN_HIGH 200

xhigh VDD_HIGH 0 VIN_HIGH VCM_HIGH IBIAS_HIGH PHI1_HIGH PHI2_HIGH PD_HIGH RST_HIGH READY_HIGH VOUT_HIGH bhima_core
cvout_high VOUT_HIGH 0 0.5p

vdd_low VDD_LOW 0 {vdd}
vbg_low vbg_low 0 {vdd}
ibias_low vbg_low IBIAS_LOW pwl(0 10u 758n 10u 759n 0)
rbias_low vbg_low IBIAS_LOW 10meg

vphi1_low phi1_low_source 0 pulse(0 {vdd} 10n 1n 1n 94n 200n)
rphi1_low phi1_low_source PHI1_LOW 100
vphi2_low phi2_low_source 0 pulse(0 {vdd} 110n 1n 1n 94n 200n)
rphi2_low phi2_low_source PHI2_LOW 100
vpd_low pd_low_source 0 pwl(0 0 758n 0 759n {vdd})
rpd_low pd_low_source PD_LOW 100
vrst_low rst_low_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 758n 0 759n {vdd})
rrst_low rst_low_source RST_LOW 100
vready_low ready_low_source 0 pwl(0 0 410n 0 411n {vdd} 758n {vdd} 759n 0)
rready_low ready_low_source READY_LOW 100

vcm_low vcm_low_source 0 0.9
rvcm_low vcm_low_source VCM_LOW 100
cvcm_low VCM_LOW 0 20p
vin_low vin_low_source 0 pwl(0 0.9 410n 0.9 411n 0.8375 610n 0.8375 611n 0.9)
rvin_low vin_low_source VIN_LOW 200

xlow VDD_LOW 0 VIN_LOW VCM_LOW IBIAS_LOW PHI1_LOW PHI2_LOW PD_LOW RST_LOW READY_LOW VOUT_LOW bhima_core
cvout_low VOUT_LOW 0 0.5p

* the hold is read to a few mV, finer than the default tolerance at 1.15 V
.options reltol=1e-4
.save i(vdd) i(vbg) i(vcm) i(vseq) v(pd_high) v(vout_high) v(pd_low) v(vout_low)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u
wrdata pd.dat pd_high vout_high pd_low vout_low

meas tran ivdd avg i(vdd) from=2.8u to=3u
meas tran ibias avg i(vbg) from=2.8u to=3u
meas tran ivcm avg i(vcm) from=2.8u to=3u
meas tran iseq avg i(vseq) from=2.8u to=3u
let ipd_ua = (abs(ivdd) + abs(ibias) + abs(ivcm)) * 1e6
let ipd_vdd_ua = abs(ivdd) * 1e6
let ipd_ibias_ua = abs(ibias) * 1e6
let ipd_vcm_ua = abs(ivcm) * 1e6
let ipd_seq_ua = abs(iseq) * 1e6
print ipd_ua ipd_vdd_ua ipd_ibias_ua ipd_vcm_ua ipd_seq_ua
.endc
.end
