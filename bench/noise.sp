* Input-referred noise of the integrator in phi2 with the booster idle, with kT/C of the phi1 sample

* supply and bias
vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg
vpd pd 0 0
vpdb pdb 0 {vdd}

vcm vcm_source 0 0.9
rvcm vcm_source VCM 100
cvcm VCM 0 20p
vin vin_source 0 dc 0.9 ac 1
rvin vin_source VIN 200

* phi2 held, booster idle
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
varm arm 0 0
vtout tout 0 0

xbias VDD 0 IBIAS pd pdb vbn vbp vcn vcp ibp ibn itime vrefp vrefn vclampp vclampn bias
xota VDD 0 VCM x VOUT vbn vbp vcn vcp vrefp vrefn vclampp vclampn pd pdb aux_p aux_p aux_n aux_n ota
xscnet VDD 0 VIN VCM x VOUT p1 p1b p1d p1db p2 p2b p2d p2db rst rstb scnet
xbooster VDD 0 VIN VCM VOUT ibp ibn pd pdb p1 p1b p1d p1db p2 p2b p2d p2db arm tout booster
cload VOUT 0 0.5p
vitime itime VDD 0

* DC path for x, kept out of the noise because the real integrator has none
rdc x VOUT 1g noisy=0

* the noise analysis finds its own operating point, which needs a start near VCM
.nodeset v(x)=0.9 v(VOUT)=0.9

* the simulator's temperature, for kT/C
btemp temperature 0 v=temper
rtemp temperature 0 1meg noisy=0

.control
op
let temp_c = v(temperature)
let ktc_uvrms = sqrt(1.380649e-23 * (temp_c + 273.15) / 2e-12) * 1e6
print temp_c ktc_uvrms
set ktc = "$&ktc_uvrms"

noise v(VOUT) vin dec 20 10 10g 1
setplot noise2
let vin_phi2_uvrms = onoise_total / 4 * 1e6
let vin_uvrms = sqrt(vin_phi2_uvrms^2 + $ktc^2)
print vin_phi2_uvrms vin_uvrms

* each device's share of the output noise power, largest first
set nmos = .msky130_fd_pr__nfet_01v8_lvt
set pmos = .msky130_fd_pr__pfet_01v8_lvt
set pstd = .msky130_fd_pr__pfet_01v8
set labels = ( )
let share = vector(120) * 0
let count = 0
foreach device xminput1 xminput2 xmcascode3 xmcascode4 xmcascode5 xmcascode6 xmmirror1 xmmirror2 xmcatch1 xmcatch2 xmpulldown xmtail1 xmtail2 xmtail3 xmtail4 xmtail5 xmtail6 xmtail7 xmtail8 xmtail9 xmtail10 xmtail11 xmtail12 xmtail13 xmtail14 xmtail15 xmtail16
  let share[count] = 100 * onoise_total.m.xota.$device$nmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels ota_$device )
  let count = count + 1
end
foreach device xmaux_p_tail xmaux_p_input1 xmaux_p_input2 xmaux_p_mirror1 xmaux_p_mirror2 xmaux_n_diode1 xmaux_n_diode2 xmaux_n_turn xmaux_n_sink xmaux_n_clamp xmaux_n_pulldown
  let share[count] = 100 * onoise_total.m.xota.$device$nmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels ota_$device )
  let count = count + 1
end
foreach device xmcascode1 xmcascode2 xmaux_p_cascode1 xmaux_p_cascode2 xmaux_p_clamp xmaux_p_pullup xmaux_n_input1 xmaux_n_input2 xmaux_n_pdiode xmaux_n_source
  let share[count] = 100 * onoise_total.m.xota.$device$pmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels ota_$device )
  let count = count + 1
end
foreach device xmsource1 xmsource2 xmaux_p_source1 xmaux_p_source2 xmaux_n_tail
  let share[count] = 100 * onoise_total.m.xota.$device$pstd ^ 2 / onoise_total ^ 2
  set labels = ( $labels ota_$device )
  let count = count + 1
end
foreach device xmswitch xmdiode xmclamp xmpulldown1 xmpulldown2 xmpulldown3 xmsink1 xmsink_level xmsink_vcp xmsink_copy xmsink_vclampp
  let share[count] = 100 * onoise_total.m.xbias.$device$nmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels bias_$device )
  let count = count + 1
end
foreach device xmdiode_vcn xmdiode_vclampn xmcopy_vcn xmreplica_cascode xmreplica_mirror xmsink3 xmsink4
  let share[count] = 100 * onoise_total.m.xbias.$device$nmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels bias_$device )
  let count = count + 1
end
foreach device xmpullup1 xmpullup2 xmpullup3 xmreplica1 xmdiode_vcp xmcopy_vcp xmdiode_vclampp xmreplica_ibn
  let share[count] = 100 * onoise_total.m.xbias.$device$pmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels bias_$device )
  let count = count + 1
end
foreach device xmreference xmlevel xmfeed_vrefp xmfollower xmfeed_vcn xmfeed_vclampn xmfeed_vrefn xmsource_ibn xmdecap_vbp
  let share[count] = 100 * onoise_total.m.xbias.$device$pstd ^ 2 / onoise_total ^ 2
  set labels = ( $labels bias_$device )
  let count = count + 1
end
foreach device xms3n xms4n
  let share[count] = 100 * onoise_total.m.xscnet.$device$nmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels scnet_$device )
  let count = count + 1
end
foreach device xms3p xms4p
  let share[count] = 100 * onoise_total.m.xscnet.$device$pmos ^ 2 / onoise_total ^ 2
  set labels = ( $labels scnet_$device )
  let count = count + 1
end

* selection by the largest remaining share, down to 0.1 %
let listed = 0
let best = vecmax(share)
while best ge 0.1
  let index = 0
  let found = -1
  while index lt count
    if share[index] eq best
      if found lt 0
        let found = index
      end
    end
    let index = index + 1
  end
  let position = found + 1
  echo share_$labels[$&position]_pct = $&best
  let listed = listed + best
  let share[found] = -1
  let best = vecmax(share)
end
let share_rest_pct = 100 - listed
print share_rest_pct
.endc
.end
