.subckt tx_predriver d dp fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 pu7 pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* CURRENT BIT, FOUR INVERTERS TO a = d
Nd1n d1 d vss vss nmos_lvt l=20n nfin=3 $ light load on the final mux
Nd1p d1 d vdd vdd pmos_lvt l=20n nfin=4 $ balances rise and fall
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=8 $ fan-out of about two and a half
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=10 $ balances rise and fall
Nd3n d3 d2 vss vss nmos_lvt l=20n nfin=20 $ fan-out of about two and a half
Nd3p d3 d2 vdd vdd pmos_lvt l=20n nfin=24 $ balances rise and fall
* The output PMOS of both chains is wider than rise-fall balance needs. The early rising
* edges of a and b turn the P legs on sooner, which evens isolated ones and zeros at the pad.
Nan a d3 vss vss nmos_lvt l=20n nfin=48 $ drives about 500 fins of slice gates
Nap a d3 vdd vdd pmos_lvt l=20n nfin=66 $ wide on purpose, see above
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}

* PREVIOUS BIT, THREE INVERTERS TO b = not dp
Np1n p1 dp vss vss nmos_lvt l=20n nfin=4 $ about the load of d1 on its mux
Np1p p1 dp vdd vdd pmos_lvt l=20n nfin=5 $ balances rise and fall
Np2n p2 p1 vss vss nmos_lvt l=20n nfin=16 $ one stage fewer than the d chain, so b keeps the delay of a
Np2p p2 p1 vdd vdd pmos_lvt l=20n nfin=19 $ balances rise and fall
Nbn b p2 vss vss nmos_lvt l=20n nfin=48 $ same as a, so post and assist keep the main delay
Nbp b p2 vdd vdd pmos_lvt l=20n nfin=66 $ same as a, so post and assist keep the main delay
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}

* SLICES, fn[2s+1:2s] = 01 main, 10 post, 11 assist, 00 off
Xslice7 a b fn14 fn15 pu7 pd7 vdd vss tx_predriver_slice
Xslice6 a b fn12 fn13 pu6 pd6 vdd vss tx_predriver_slice
Xslice5 a b fn10 fn11 pu5 pd5 vdd vss tx_predriver_slice
Xslice4 a b fn8 fn9 pu4 pd4 vdd vss tx_predriver_slice
Xslice3 a b fn6 fn7 pu3 pd3 vdd vss tx_predriver_slice
Xslice2 a b fn4 fn5 pu2 pd2 vdd vss tx_predriver_slice
Xslice1 a b fn2 fn3 pu1 pd1 vdd vss tx_predriver_slice
Xslice0 a b fn0 fn1 pu0 pd0 vdd vss tx_predriver_slice

.ends tx_predriver

.subckt tx_predriver_slice a b f0 f1 pu pd vdd vss

* STATIC DECODE
Nf0b_n f0b f0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nf0b_p f0b f0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nf1b_n f1b f1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nf1b_p f1b f1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

* PULL-UP LEG GATE, pu = not ((a + f0b)(b + f1b)(f0 + f1))
* In post the a group is bypassed and its inner node moves with pu, so post edges come
* 1 to 2 ps after main ones at tt.
Nu_a pu a u1 vss nmos_lvt l=20n nfin=18 $ three in series with the static devices, about 8 fins
Nu_f0b pu f0b u1 vss nmos_lvt l=20n nfin=24 $ static, no wider, since in post its inner node loads pu
Nu_b u1 b u2 vss nmos_lvt l=20n nfin=18 $ same as the a device
Nu_f1b u1 f1b u2 vss nmos_lvt l=20n nfin=44 $ static, on in main only; wider to speed the long route's rising pad edge
Nu_f0 u2 f0 vss vss nmos_lvt l=20n nfin=40 $ static, wide to keep the stack fast
Nu_f1 u2 f1 vss vss nmos_lvt l=20n nfin=40 $ static, wide to keep the stack fast
Nu_pa pu a u3 vdd pmos_lvt l=20n nfin=18 $ two in series, about 12 fins
Nu_pf0b u3 f0b vdd vdd pmos_lvt l=20n nfin=36 $ static, wide to keep the stack fast
Nu_pb pu b u4 vdd pmos_lvt l=20n nfin=18 $ same as the a device
Nu_pf1b u4 f1b vdd vdd pmos_lvt l=20n nfin=36 $ static, wide to keep the stack fast
Nu_pf0 pu f0 u5 vdd pmos_lvt l=20n nfin=10 $ static, holds pu high when off against kicks from a and b
Nu_pf1 u5 f1 vdd vdd pmos_lvt l=20n nfin=10 $ static, as the f0 device

* PULL-DOWN LEG GATE, pd = not (a f0 + b f1 + f0b f1b)
* The PMOS stack mirrors the NMOS stack of pu, with the a group at the output.
Nd_a pd a w1 vss nmos_lvt l=20n nfin=11 $ two in series, about 7 fins
Nd_f0 w1 f0 vss vss nmos_lvt l=20n nfin=22 $ static, wide to keep the stack fast
Nd_b pd b w2 vss nmos_lvt l=20n nfin=11 $ same as the a device
Nd_f1 w2 f1 vss vss nmos_lvt l=20n nfin=22 $ static, wide to keep the stack fast
Nd_f0b pd f0b w3 vss nmos_lvt l=20n nfin=8 $ static, holds pd low when off against kicks from a and b
Nd_f1b w3 f1b vss vss nmos_lvt l=20n nfin=8 $ static, as the f0b device
Nd_pa pd a w4 vdd pmos_lvt l=20n nfin=16 $ three in series with the static devices, about 5 fins
Nd_pf0 pd f0 w4 vdd pmos_lvt l=20n nfin=12 $ static, no wider, since in post its inner node loads pd
Nd_pb w4 b w5 vdd pmos_lvt l=20n nfin=26 $ wider than the a device, as in post it also drives the inner node
Nd_pf1 w4 f1 w5 vdd pmos_lvt l=20n nfin=12 $ static, same as the f0 device
Nd_pf0b w5 f0b vdd vdd pmos_lvt l=20n nfin=28 $ static, wide to keep the stack fast
Nd_pf1b w5 f1b vdd vdd pmos_lvt l=20n nfin=56 $ static, on in post and assist only; wider to speed the short route's falling pad edge

Cw_f0b f0b vss {0.15f*wire_scale}
Cw_f1b f1b vss {0.15f*wire_scale}
Cw_u1 u1 vss {0.15f*wire_scale}
Cw_u2 u2 vss {0.15f*wire_scale}
Cw_u3 u3 vss {0.15f*wire_scale}
Cw_u4 u4 vss {0.15f*wire_scale}
Cw_u5 u5 vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_w2 w2 vss {0.15f*wire_scale}
Cw_w3 w3 vss {0.15f*wire_scale}
Cw_w4 w4 vss {0.15f*wire_scale}
Cw_w5 w5 vss {0.15f*wire_scale}
Cw_pu pu vss {0.15f*wire_scale}
Cw_pd pd vss {0.15f*wire_scale}

.ends tx_predriver_slice
