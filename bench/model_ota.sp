* bhima_core held in phi2 with x and VOUT on sources: the OTA's transconductance and slew currents, and the loads at x and VOUT
.include spice/bhima_core.spice

vdd VDD 0 {vdd}
vbg vbg 0 {vdd}
ibias vbg IBIAS 10u
rbias vbg IBIAS 10meg

* PHI2 and READY high hold the phases in phi2, and the booster's timeout has long ended its boost
vphi1 PHI1 0 0
vphi2 PHI2 0 {vdd}
vpd PD 0 0
vrst RST 0 0
vready READY 0 {vdd}
vcm VCM 0 0.9
vin VIN 0 0.9

xcore VDD 0 VIN VCM IBIAS PHI1 PHI2 PD RST READY VOUT bhima_core
vx xcore.x 0 dc 0.9 ac 1
vout VOUT 0 dc 0.9 ac 0
cvout VOUT 0 0.5p

.control
set wr_singlescale
set wr_vecnames
op
let en_v = v(xcore.xbooster.en)
print en_v

* x driven, VOUT held
* The output current over the input voltage is the transconductance, and x's own current gives its capacitance.
ac lin 1 1meg 1meg
let gm_ms = abs(real(i(vout))) * 1e3
let x_ff = abs(imag(i(vx))) / (2 * pi * 1e6) * 1e15
print gm_ms x_ff

* VOUT driven, x held
alter @vx[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1meg 1meg
let vout_ff = abs(imag(i(vout))) / (2 * pi * 1e6) * 1e15
print vout_ff

* output conductance at 1 kHz, where the auxiliary amplifiers give their full gain
ac lin 1 1k 1k
let gout_us = -real(i(vout)) * 1e6
print gout_us

* largest output currents, x 0.3 V either side of VCM
alter vx dc = 0.6
op
let islew_rise_ua = i(vout) * 1e6
print islew_rise_ua
alter vx dc = 1.2
op
let islew_fall_ua = -i(vout) * 1e6
print islew_fall_ua
.endc
.end
