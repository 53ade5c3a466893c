* OTA DC gain over the output range, the output held by a unity-gain loop with a swept source in it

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
let ibias_ua = i(vsense_bias) * 1e6
print iota_ua ibias_ua

* each auxiliary amplifier's devices, for their saturation margins
save v(out) v(inm) v(vcm) v(aux_p) v(aux_n)
save @m.xota.xmaux_p_tail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_p_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_input1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_p_input1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_input2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_p_input2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_source1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmaux_p_source1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xota.xmaux_p_source2.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmaux_p_source2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xota.xmaux_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_mirror1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_p_mirror1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_p_mirror2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_p_mirror2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_tail.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmaux_n_tail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xota.xmaux_n_input1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_n_input1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_input2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_n_input2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_diode1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_n_diode1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_diode2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_n_diode2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_turn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_n_turn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xmaux_n_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_pdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_n_pdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xmaux_n_source.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmaux_n_source.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vsweep -0.4 0.4 0.005
let vdiff = v(VCM) - v(inm)
let gain = deriv(v(out)) / deriv(vdiff)
let gaindb = db(abs(gain))

* lowest gain where the output lies in 0.55 V to 1.25 V
let inside = (v(out) ge 0.55) * (v(out) le 1.25)
let gain_db = vecmin(gaindb * inside + 1000 * (1 - inside))
print gain_db
meas dc gain_low_db find gaindb when v(out)=0.55
meas dc gain_high_db find gaindb when v(out)=1.25
meas dc gain_09_db find gaindb when v(out)=0.9

* lowest |VDS| - |VDS,sat| of each amplifier's devices over the range
* ngspice reads $name[...] as a list index, so each suffix carries its bracket
set nvds = .msky130_fd_pr__nfet_01v8_lvt[vds]
set nvdsat = .msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pvds = .msky130_fd_pr__pfet_01v8_lvt[vds]
set pvdsat = .msky130_fd_pr__pfet_01v8_lvt[vdsat]
set svds = .msky130_fd_pr__pfet_01v8[vds]
set svdsat = .msky130_fd_pr__pfet_01v8[vdsat]
let aux_p_sat = 10
foreach device xmaux_p_tail xmaux_p_input1 xmaux_p_input2 xmaux_p_mirror1 xmaux_p_mirror2
  let margin = vecmin((abs(@m.xota.$device$nvds) - abs(@m.xota.$device$nvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
foreach device xmaux_p_cascode1 xmaux_p_cascode2
  let margin = vecmin((abs(@m.xota.$device$pvds) - abs(@m.xota.$device$pvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
foreach device xmaux_p_source1 xmaux_p_source2
  let margin = vecmin((abs(@m.xota.$device$svds) - abs(@m.xota.$device$svdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
let aux_p_sat_mv = aux_p_sat * 1000
let aux_n_sat = 10
foreach device xmaux_n_diode1 xmaux_n_diode2 xmaux_n_turn xmaux_n_sink
  let margin = vecmin((abs(@m.xota.$device$nvds) - abs(@m.xota.$device$nvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
foreach device xmaux_n_input1 xmaux_n_input2 xmaux_n_pdiode xmaux_n_source
  let margin = vecmin((abs(@m.xota.$device$pvds) - abs(@m.xota.$device$pvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
foreach device xmaux_n_tail
  let margin = vecmin((abs(@m.xota.$device$svds) - abs(@m.xota.$device$svdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
let aux_n_sat_mv = aux_n_sat * 1000
print aux_p_sat_mv aux_n_sat_mv
.endc
.end
