* 20 mV step into an RC at 0.9 V, read at the mismatch bench's tolerance
.param tau=5n
vclock phi2 0 pulse(0 1.8 10n 10p 10p 95n 200n)
vstep in 0 pulse(0.9 0.92 10.005n 1p 1p 1u 2u)
r1 in vout 1k
c1 vout 0 {tau/1k}
.options reltol=1e-5
.ic v(vout)=0.9

.control
set wr_singlescale
set wr_vecnames
tran 10p 110n uic
wrdata rc.dat phi2 vout
.endc
.end
