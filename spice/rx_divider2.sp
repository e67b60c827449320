.subckt rx_divider2 ck ckb rst out outb vdd vss

* RESET INVERTER
* rst must fall clear of the rising edges of ck, or dividers released together can start
* one ck period apart.
Nrp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static, speed does not matter
Nrn rstb rst vss vss nmos_lvt l=20n nfin=1 $ static, speed does not matter

* MASTER, TRANSPARENT WHILE CK LOW
Ntmn loop ckb a vss nmos_lvt l=20n nfin=1 $ drives one NOR gate
Ntmp loop ck a vdd pmos_lvt l=20n nfin=1 $ drives one NOR gate
Nnmp1 xm a vdd vdd pmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-down
Nnmp2 ab rst xm vdd pmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-down
Nnmn1 ab a vss vss nmos_lvt l=20n nfin=1 $ minimum
Nnmn2 ab rst vss vss nmos_lvt l=20n nfin=1 $ reset only
Nfmp1 ym ab vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfmp2 a ckb ym vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfmn1 zm ab vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nfmn2 a ck zm vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* SLAVE, TRANSPARENT WHILE CK HIGH
Ntsn ab ck c vss nmos_lvt l=20n nfin=1 $ drives one NAND gate
Ntsp ab ckb c vdd pmos_lvt l=20n nfin=1 $ drives one NAND gate
Nndp1 cb c vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nndp2 cb rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset only
Nndn1 cb c xs vss nmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-up
Nndn2 xs rstb vss vss nmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-up
Nfsp1 ys cb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfsp2 c ck ys vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfsn1 zs cb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nfsn2 c ckb zs vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* TOGGLE FEEDBACK
Nlp loop cb vdd vdd pmos_lvt l=20n nfin=1 $ drives the master and the outb chain, short 10 GHz loop
Nln loop cb vss vss nmos_lvt l=20n nfin=1 $ drives the master and the outb chain, short 10 GHz loop

* OUTPUT DELAY
* The outputs are delayed on purpose so that the 4 GHz demux samples half way between the even and
* odd latch transitions. The delay sits outside the toggle loop and does not limit the input rate.
* Single-device stages are used because stacked stages failed the operating point at 0 C.
Nd1p d1 cb vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd1n d1 cb vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd2p d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd2n d2 d1 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd3p d3 d2 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd3n d3 d2 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd4p d4 d3 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd4n d4 d3 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Noutp out d4 vdd vdd pmos_lvt l=20n nfin=3 $ drives the next divider and two demux clocks
Noutn out d4 vss vss nmos_lvt l=20n nfin=3 $ drives the next divider and two demux clocks

Ne1p e1 loop vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne1n e1 loop vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne2p e2 e1 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne2n e2 e1 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne3p e3 e2 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne3n e3 e2 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne4p e4 e3 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Ne4n e4 e3 vss vss nmos_rvt l=20n nfin=1 $ delay stage, minimum
Noutbp outb e4 vdd vdd pmos_lvt l=20n nfin=3 $ matches out
Noutbn outb e4 vss vss nmos_lvt l=20n nfin=3 $ matches out

* WIRE LOADS
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_loop loop vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_ab ab vss {0.15f*wire_scale}
Cw_xm xm vss {0.15f*wire_scale}
Cw_ym ym vss {0.15f*wire_scale}
Cw_zm zm vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_cb cb vss {0.15f*wire_scale}
Cw_xs xs vss {0.15f*wire_scale}
Cw_ys ys vss {0.15f*wire_scale}
Cw_zs zs vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_e3 e3 vss {0.15f*wire_scale}
Cw_e4 e4 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}

.ends rx_divider2
