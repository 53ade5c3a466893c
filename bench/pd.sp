* bhima in power-down with the clocks running, and the sequencer alone beside it for its share
.include spice/bhima_core.spice
.include spice/bhima.spice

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

.save i(vdd) i(vbg) i(vcm) i(vseq)

.control
tran 0.2n 3u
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
