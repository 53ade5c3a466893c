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

* copies of the OTA's nets
* Each auxiliary-amplifier device is read from a probe replica of its size outside the OTA, because extraction
* numbers the OTA's devices afresh and keeps only its net names. The replicas' terminals are ideal copies of the
* OTA's node voltages, so they draw nothing from the OTA.
ecopy_VDD copy_VDD 0 vdd_ota 0 1
ecopy_vbn copy_vbn 0 vbn 0 1
ecopy_vbp copy_vbp 0 vbp 0 1
ecopy_vcp copy_vcp 0 vcp 0 1
ecopy_vrefp copy_vrefp 0 vrefp 0 1
ecopy_vrefn copy_vrefn 0 vrefn 0 1
ecopy_aux_p copy_aux_p 0 aux_p 0 1
ecopy_aux_n copy_aux_n 0 aux_n 0 1
ecopy_fold2 copy_fold2 0 xota.fold2 0 1
ecopy_low2 copy_low2 0 xota.low2 0 1
ecopy_aux_p_tail copy_aux_p_tail 0 xota.aux_p_tail 0 1
ecopy_aux_p_fold1 copy_aux_p_fold1 0 xota.aux_p_fold1 0 1
ecopy_aux_p_fold2 copy_aux_p_fold2 0 xota.aux_p_fold2 0 1
ecopy_aux_p_mirror copy_aux_p_mirror 0 xota.aux_p_mirror 0 1
ecopy_aux_n_tail copy_aux_n_tail 0 xota.aux_n_tail 0 1
ecopy_aux_n_drain1 copy_aux_n_drain1 0 xota.aux_n_drain1 0 1
ecopy_aux_n_drain2 copy_aux_n_drain2 0 xota.aux_n_drain2 0 1
ecopy_aux_n_pmirror copy_aux_n_pmirror 0 xota.aux_n_pmirror 0 1

* probe replicas of the auxiliary amplifier of the PMOS cascode
xreplica_aux_p_tail copy_aux_p_tail copy_vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xreplica_aux_p_input1 copy_aux_p_fold2 copy_fold2 copy_aux_p_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667
xreplica_aux_p_input2 copy_aux_p_fold1 copy_vrefp copy_aux_p_tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667
xreplica_aux_p_source1 copy_aux_p_fold1 copy_vbp copy_VDD copy_VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xreplica_aux_p_source2 copy_aux_p_fold2 copy_vbp copy_VDD copy_VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xreplica_aux_p_cascode1 copy_aux_p_mirror copy_vcp copy_aux_p_fold1 copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xreplica_aux_p_cascode2 copy_aux_p copy_vcp copy_aux_p_fold2 copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xreplica_aux_p_mirror1 copy_aux_p_mirror copy_aux_p_mirror 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica_aux_p_mirror2 copy_aux_p copy_aux_p_mirror 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* probe replicas of the auxiliary amplifier of the NMOS cascode
xreplica_aux_n_tail copy_aux_n_tail copy_vbp copy_VDD copy_VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xreplica_aux_n_input1 copy_aux_n_drain1 copy_low2 copy_aux_n_tail copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xreplica_aux_n_input2 copy_aux_n_drain2 copy_vrefn copy_aux_n_tail copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xreplica_aux_n_diode1 copy_aux_n_drain1 copy_aux_n_drain1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica_aux_n_diode2 copy_aux_n_drain2 copy_aux_n_drain2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica_aux_n_turn copy_aux_n_pmirror copy_aux_n_drain1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica_aux_n_sink copy_aux_n copy_aux_n_drain2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica_aux_n_pdiode copy_aux_n_pmirror copy_aux_n_pmirror copy_VDD copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xreplica_aux_n_source copy_aux_n copy_aux_n_pmirror copy_VDD copy_VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.options reltol=1e-7 abstol=1e-15 vntol=1e-10 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
op
let iota_ua = i(vsense_ota) * 1e6
let ibias_ua = i(vsense_bias) * 1e6
print iota_ua ibias_ua

* each replica, for the saturation margins
save v(out) v(inm) v(vcm) v(aux_p) v(aux_n)
save @m.xreplica_aux_p_tail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_p_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_input1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_p_input1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_input2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_p_input2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_source1.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_aux_p_source1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xreplica_aux_p_source2.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_aux_p_source2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xreplica_aux_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_mirror1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_p_mirror1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_p_mirror2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_p_mirror2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_tail.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_aux_n_tail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xreplica_aux_n_input1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_n_input1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_input2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_n_input2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_diode1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_n_diode1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_diode2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_n_diode2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_turn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_n_turn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xreplica_aux_n_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_pdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_n_pdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xreplica_aux_n_source.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_aux_n_source.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vsweep -0.4 0.4 0.005
let vdiff = v(VCM) - v(inm)
let gain = deriv(v(out)) / deriv(vdiff)
let gaindb = db(abs(gain))

* swept output and gain for the datasheet
let vout = v(out)
wrdata ota_dc.dat vout gaindb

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
foreach device aux_p_tail aux_p_input1 aux_p_input2 aux_p_mirror1 aux_p_mirror2
  let margin = vecmin((abs(@m.xreplica_$device$nvds) - abs(@m.xreplica_$device$nvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
foreach device aux_p_cascode1 aux_p_cascode2
  let margin = vecmin((abs(@m.xreplica_$device$pvds) - abs(@m.xreplica_$device$pvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
foreach device aux_p_source1 aux_p_source2
  let margin = vecmin((abs(@m.xreplica_$device$svds) - abs(@m.xreplica_$device$svdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_p_sat
    let aux_p_sat = margin
  end
end
let aux_p_sat_mv = aux_p_sat * 1000
let aux_n_sat = 10
foreach device aux_n_diode1 aux_n_diode2 aux_n_turn aux_n_sink
  let margin = vecmin((abs(@m.xreplica_$device$nvds) - abs(@m.xreplica_$device$nvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
foreach device aux_n_input1 aux_n_input2 aux_n_pdiode aux_n_source
  let margin = vecmin((abs(@m.xreplica_$device$pvds) - abs(@m.xreplica_$device$pvdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
foreach device aux_n_tail
  let margin = vecmin((abs(@m.xreplica_$device$svds) - abs(@m.xreplica_$device$svdsat)) * inside + 10 * (1 - inside))
  if margin lt aux_n_sat
    let aux_n_sat = margin
  end
end
let aux_n_sat_mv = aux_n_sat * 1000
print aux_p_sat_mv aux_n_sat_mv
.endc
.end
