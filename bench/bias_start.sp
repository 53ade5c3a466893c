* Bias and OTA start-up from PD falling, with the chip's bias current returning as in the top bench

* supply, and IBIAS off while PD is high
vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS pwl(0 0 350n 0 351n 10u)
rbias vbg IBIAS 10meg

* PD falls at 350 ns, as clkdrv's sleep and sleepb do, through 100 ohm with 1 ns edges
vpd pd_source 0 pwl(0 {vdd} 350n {vdd} 351n 0)
rpd pd_source pd 100
vpdb pdb_source 0 pwl(0 0 350n 0 351n {vdd})
rpdb pdb_source pdb 100

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p

* the OTA in unity gain, as in the reset phase, loaded by CI and VOUT's load
xbias VDD 0 IBIAS pd pdb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota VDD 0 VCM out out vbn vbp vcn vcp vrefp vrefn vclampp vclampn pd pdb aux_p aux_p aux_n aux_n ota
cload out 0 1p

* the booster's and clkdrv's currents into sources at a typical drain voltage
vibp ibp VDD 0
vitime itime VDD 0
vibn ibn 0 0

.options reltol=1e-4
.save v(vbn) v(vbp) v(vcn) v(vcp) v(vrefp) v(vrefn) v(vclampp) v(vclampn) v(aux_p) v(aux_n) v(out)
+ i(vibp) i(vitime) i(vibn)

.control
tran 0.2n 1400n

* each line's last moment more than 3% from its final value (its mean over the last 100 ns), from PD falling
let pd_fall = 350.5e-9
let window = time ge 1300e-9
let last = length(time) - 1
let bias_start_ns = 0
foreach line vbn vbp vcn vcp vrefp vrefn vclampp vclampn aux_p aux_n out
  let area = integ(v($line) * window)
  let final = area[last] / 100e-9
  let outside = abs(v($line) - final) gt 0.03 * abs(final)
  let settled_ns = (vecmax(outside * time) - pd_fall) * 1e9
  let start_{$line}_ns = settled_ns
  if settled_ns gt bias_start_ns
    let bias_start_ns = settled_ns
  end
end
foreach line vibp vitime vibn
  let area = integ(i($line) * window)
  let final = area[last] / 100e-9
  let outside = abs(i($line) - final) gt 0.03 * abs(final)
  let settled_ns = (vecmax(outside * time) - pd_fall) * 1e9
  let start_{$line}_ns = settled_ns
  if settled_ns gt bias_start_ns
    let bias_start_ns = settled_ns
  end
end
print start_vbn_ns start_vbp_ns start_vcn_ns start_vcp_ns start_vrefp_ns start_vrefn_ns start_vclampp_ns
print start_vclampn_ns start_aux_p_ns start_aux_n_ns start_out_ns start_vibp_ns start_vitime_ns start_vibn_ns
print bias_start_ns
.endc
.end
