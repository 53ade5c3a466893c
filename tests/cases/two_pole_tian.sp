* Two-pole loop broken at a high-impedance output, for Tian's method
.param internal=3p

* feedback divider, beta = 0.2
cf load inm 0.5p
cin inm 0 2p
rdc inm 0 1e12

* inverting first stage, pole at 1/(1k x internal)
g1 n1 0 inm 0 1m
r1 n1 0 1k
c1 n1 0 {internal}

* second stage with a 1 Mohm output, loaded more on the far side of the break
g2 0 oo n1 0 1m
r2 oo 0 1meg
c2 oo 0 0.1p
vinj load oo dc 0 ac 1
iinj 0 load dc 0 ac 0
cl load 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* phi2
ac dec 20 1k 10g
wrdata tian_phi2_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_i.dat i(vinj)

* phi1
alter c1 = 1p
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1k 10g
wrdata tian_phi1_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_i.dat i(vinj)

* reset
alter c1 = 2p
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1k 10g
wrdata tian_reset_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_i.dat i(vinj)
.endc
.end
