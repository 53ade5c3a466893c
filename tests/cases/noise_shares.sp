* Three resistors on one output node, in ota, bias and the testbench, and an idle BSIM4 device in booster

.subckt ota out
r1 out 0 1k
.ends
.subckt bias out
r2 out 0 2k
.ends
.subckt booster out gate
m1 out gate 0 0 nbsim w=1u l=1u
.ends
.model nbsim nmos level=14 version=4.8

vin vin 0 dc 0 ac 1
vgate gate 0 0
r3 vin out 4k
xota out ota
xbias out bias
xbooster out gate booster

.control
noise v(out) vin dec 10 1k 1meg 1
setplot noise2
set filetype=ascii
write noise_shares.raw
.endc
.end
