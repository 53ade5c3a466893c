* Three two-pole loops broken at high-impedance outputs, for Tian's method

* loop oo, beta 0.2, gain 200, poles at 1 Mrad/s and 1/(1 kohm x c1)
cf load inm 0.5p
cin inm 0 2p
rdc inm 0 1e12
g1 n1 0 inm 0 1m
r1 n1 0 1k
c1 n1 0 3p
g2 0 oo n1 0 1m
r2 oo 0 1meg
c2 oo 0 0.1p
vinj load oo dc 0 ac 0
iinj 0 load dc 0 ac 0
cl load 0 0.5p

* loop aux_p, beta 0.2, gain 200, poles at 1 Mrad/s and 1/(1 kohm x c1p)
cfp cascode_p inmp 0.5p
cinp inmp 0 2p
rdcp inmp 0 1e12
g1p n1p 0 inmp 0 1m
r1p n1p 0 1k
c1p n1p 0 1.5p
g2p 0 aux_p n1p 0 1m
r2p aux_p 0 1meg
c2p aux_p 0 0.1p
vinjp cascode_p aux_p dc 0 ac 0
iinjp 0 cascode_p dc 0 ac 0
clp cascode_p 0 0.5p

* loop aux_n, beta 0.2, gain 200, poles at 1 Mrad/s and 1/(1 kohm x c1n)
cfn cascode_n inmn 0.5p
cinn inmn 0 2p
rdcn inmn 0 1e12
g1n n1n 0 inmn 0 1m
r1n n1n 0 1k
c1n n1n 0 4p
g2n 0 aux_n n1n 0 1m
r2n aux_n 0 1meg
c2n aux_n 0 0.1p
vinjn cascode_n aux_n dc 0 ac 0
iinjn 0 cascode_n dc 0 ac 0
cln cascode_n 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* phi2
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi2_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0

* phi1
alter c1 = 1p
alter c1p = 2.5p
alter c1n = 1p
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_phi1_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0

* reset
alter c1 = 2p
alter c1p = 1p
alter c1n = 1.5p
alter vinj acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_v.dat v(oo) v(load)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_i.dat i(vinj)
alter iinj acmag = 0
alter vinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_p_v.dat v(aux_p) v(cascode_p)
alter vinjp acmag = 0
alter iinjp acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_p_i.dat i(vinjp)
alter iinjp acmag = 0
alter vinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_n_v.dat v(aux_n) v(cascode_n)
alter vinjn acmag = 0
alter iinjn acmag = 1
ac dec 20 1k 10g
wrdata tian_reset_aux_n_i.dat i(vinjn)
alter iinjn acmag = 0
.endc
.end
