.subckt rx_reset_retime rst_in ck ckb rst vdd vss

* rst falls early in a high half of ck, where rx_divider2 takes a release without a race.
* Two flops, so that a release of rst_in that lands on a sampling edge has a whole period
* to settle before it reaches the dividers.
* ckb is an output. The first divider takes ck and this inversion, never the bit's other
* deskew line, whose edges can lie several picoseconds off at equal codes.

* LOCAL CLOCK
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ first divider's ckb gates and ckr, keeps the lag behind ck near one gate
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2
Nckr_p ckr ckb vdd vdd pmos_lvt l=20n nfin=1 $ delayed ck for the latches, spares ck's own load
Nckr_n ckr ckb vss vss nmos_lvt l=20n nfin=1

* INPUT
Nrinb_p rinb rst_in vdd vdd pmos_lvt l=20n nfin=1 $ static, speed does not matter
Nrinb_n rinb rst_in vss vss nmos_lvt l=20n nfin=1

* FIRST FLOP, MASTER, TRANSPARENT WHILE CK LOW
* The flop's input is tied low, so the master is a clocked pull-down.
Nm1_d ma1 ckb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nm1_p1 xm1 ma1 vdd vdd pmos_lvt l=20n nfin=1 $ NOR, rst_in sets the master
Nm1_p2 m1n rst_in xm1 vdd pmos_lvt l=20n nfin=1
Nm1_n1 m1n ma1 vss vss nmos_lvt l=20n nfin=1
Nm1_n2 m1n rst_in vss vss nmos_lvt l=20n nfin=1
Nf1_p1 yf1 m1n vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while ck high
Nf1_p2 ma1 ckb yf1 vdd pmos_lvt l=20n nfin=1
Nf1_n1 ma1 ckr zf1 vss nmos_lvt l=20n nfin=1
Nf1_n2 zf1 m1n vss vss nmos_lvt l=20n nfin=1

* FIRST FLOP, SLAVE, TRANSPARENT WHILE CK HIGH
Ns1_n m1n ckr sa1 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Ns1_p m1n ckb sa1 vdd pmos_lvt l=20n nfin=1
Nq1_p1 q1 sa1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND, rinb low sets the flop
Nq1_p2 q1 rinb vdd vdd pmos_lvt l=20n nfin=1
Nq1_n1 q1 sa1 xq1 vss nmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-up
Nq1_n2 xq1 rinb vss vss nmos_lvt l=20n nfin=2
Nf2_p1 yf2 q1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while ck low
Nf2_p2 sa1 ckr yf2 vdd pmos_lvt l=20n nfin=1
Nf2_n1 sa1 ckb zf2 vss nmos_lvt l=20n nfin=1
Nf2_n2 zf2 q1 vss vss nmos_lvt l=20n nfin=1

* SECOND FLOP, MASTER, TRANSPARENT WHILE CK LOW
Nm2_tn q1 ckb ma2 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nm2_tp q1 ckr ma2 vdd pmos_lvt l=20n nfin=1
Nm2_p1 xm2 ma2 vdd vdd pmos_lvt l=20n nfin=2 $ NOR, drives the output pass gate
Nm2_p2 m2n rst_in xm2 vdd pmos_lvt l=20n nfin=2
Nm2_n1 m2n ma2 vss vss nmos_lvt l=20n nfin=1
Nm2_n2 m2n rst_in vss vss nmos_lvt l=20n nfin=1
Nf3_p1 yf3 m2n vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while ck high
Nf3_p2 ma2 ckb yf3 vdd pmos_lvt l=20n nfin=1
Nf3_n1 ma2 ckr zf3 vss nmos_lvt l=20n nfin=1
Nf3_n2 zf3 m2n vss vss nmos_lvt l=20n nfin=1

* SECOND FLOP, SLAVE, TRANSPARENT WHILE CK HIGH
* The pass gate's N device takes ck itself, not ckr, so that the release follows the rising
* edge of ck by one pass gate and the NAND.
Ns2_n m2n ck sa2 vss nmos_lvt l=20n nfin=2 $ carries the release's rising sa2
Ns2_p m2n ckb sa2 vdd pmos_lvt l=20n nfin=2
Nr_p1 rst sa2 vdd vdd pmos_lvt l=20n nfin=2 $ NAND, sets rst at once with rst_in
Nr_p2 rst rinb vdd vdd pmos_lvt l=20n nfin=2
Nr_n1 rst sa2 xr vss nmos_lvt l=20n nfin=4 $ series pair, falls into two dividers' reset inputs (10 fins) within a few ps
Nr_n2 xr rinb vss vss nmos_lvt l=20n nfin=4
Nf4_p1 yf4 rst vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while ck low
Nf4_p2 sa2 ckr yf4 vdd pmos_lvt l=20n nfin=1
Nf4_n1 sa2 ckb zf4 vss nmos_lvt l=20n nfin=1
Nf4_n2 zf4 rst vss vss nmos_lvt l=20n nfin=1

* WIRE LOADS
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ckr ckr vss {0.15f*wire_scale}
Cw_rinb rinb vss {0.15f*wire_scale}
Cw_ma1 ma1 vss {0.15f*wire_scale}
Cw_xm1 xm1 vss {0.15f*wire_scale}
Cw_m1n m1n vss {0.15f*wire_scale}
Cw_yf1 yf1 vss {0.15f*wire_scale}
Cw_zf1 zf1 vss {0.15f*wire_scale}
Cw_sa1 sa1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_xq1 xq1 vss {0.15f*wire_scale}
Cw_yf2 yf2 vss {0.15f*wire_scale}
Cw_zf2 zf2 vss {0.15f*wire_scale}
Cw_ma2 ma2 vss {0.15f*wire_scale}
Cw_xm2 xm2 vss {0.15f*wire_scale}
Cw_m2n m2n vss {0.15f*wire_scale}
Cw_yf3 yf3 vss {0.15f*wire_scale}
Cw_zf3 zf3 vss {0.15f*wire_scale}
Cw_sa2 sa2 vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_yf4 yf4 vss {0.15f*wire_scale}
Cw_zf4 zf4 vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}

.ends rx_reset_retime
