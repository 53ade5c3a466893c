* DC gain of the drawn OTA over the output range, in a unity-gain loop with a swept source in it

* the bias block's schematic feeds the OTA, as in the macro
.include build/xschem/bias.spice

* supply and bias, each block on its own sense source
vdd VDD 0 {vdd}
vsense_ota VDD vdd_ota 0
vsense_bias VDD vdd_bias 0
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg
vpd pd 0 0
vpdb pdb 0 {vdd}

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p

xbias vdd_bias 0 IBIAS pd pdb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota vdd_ota 0 VCM inm out vbn vbp vcn vcp vrefp vrefn vclampp vclampn pd pdb aux_p aux_p aux_n aux_n ota
cload out 0 0.5p

* the bias outputs only need a drain voltage here
vibp ibp VDD 0
vitime itime VDD 0
vibn ibn 0 0

* inm = out - vsweep, so out follows VCM + vsweep while inp stays at VCM
vsweep out inm dc 0

.options reltol=1e-7 abstol=1e-15 vntol=1e-10 gmin=1e-15

.control
op
let iota_ua = i(vsense_ota) * 1e6
print iota_ua

dc vsweep -0.4 0.4 0.005
let vdiff = v(VCM) - v(inm)
let gain = deriv(v(out)) / deriv(vdiff)
let gaindb = db(abs(gain))

* lowest gain where the output lies in 0.55 V to 1.25 V
let inside = (v(out) ge 0.55) * (v(out) le 1.25)
let gain_db = vecmin(gaindb * inside + 1000 * (1 - inside))
print gain_db
.endc
.end

