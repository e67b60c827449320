.subckt rx_demux2 d ck q0 q1 vdd vss

* The latches are dynamic. The slowest clock here is 2 GHz, so a storage node holds for at
* most 250 ps. Each storage node has a 100 Mohm bleed to vss, because without a DC path the
* operating point failed at ss_cold. It moves a held high level by about 5 mV in 250 ps.

* CAPTURE DELAY
* Four minimum rvt inverters move every capture later, because at ff a slow even decision
* reached the 4 GHz stage after its master had closed. Every stage carries them, so the 4 GHz
* and 2 GHz stages keep their timing to each other, and rx_hold_delay carries four more of
* the same stages, so the odd phase keeps its margins.
Nd1p late1 ck vdd vdd pmos_rvt l=20n nfin=1 $ the only load on the divider output
Nd1n late1 ck vss vss nmos_rvt l=20n nfin=1 $ the only load on the divider output
Nd2p late2 late1 vdd vdd pmos_rvt l=20n nfin=1
Nd2n late2 late1 vss vss nmos_rvt l=20n nfin=1
Nd3p late3 late2 vdd vdd pmos_rvt l=20n nfin=1
Nd3n late3 late2 vss vss nmos_rvt l=20n nfin=1
Nd4p late4 late3 vdd vdd pmos_rvt l=20n nfin=1
Nd4n late4 late3 vss vss nmos_rvt l=20n nfin=1

* LOCAL CLOCK
Nc1p ckn late4 vdd vdd pmos_lvt l=20n nfin=1
Nc1n ckn late4 vss vss nmos_lvt l=20n nfin=1
Nc2p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ five transmission-gate inputs
Nc2n ckp ckn vss vss nmos_lvt l=20n nfin=2

* LATE BIT, RISING-EDGE FLOP
* master, transparent while ck low
Na1tn d ckn xa1 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Na1tp d ckp xa1 vdd pmos_lvt l=20n nfin=1
Na1ip ya1 xa1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Na1in ya1 xa1 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while ck high
Na2tn ya1 ckp xa2 vss nmos_lvt l=20n nfin=1
Na2tp ya1 ckn xa2 vdd pmos_lvt l=20n nfin=1
Na2ip q1 xa2 vdd vdd pmos_lvt l=20n nfin=1 $ drives the next stage input directly
Na2in q1 xa2 vss vss nmos_lvt l=20n nfin=1

* EARLY BIT, FALLING-EDGE FLOP
* master, transparent while ck high
Nb1tn d ckp xb1 vss nmos_lvt l=20n nfin=1
Nb1tp d ckn xb1 vdd pmos_lvt l=20n nfin=1
Nb1ip yb1 xb1 vdd vdd pmos_lvt l=20n nfin=1
Nb1in yb1 xb1 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while ck low
Nb2tn yb1 ckn xb2 vss nmos_lvt l=20n nfin=1
Nb2tp yb1 ckp xb2 vdd pmos_lvt l=20n nfin=1
Nb2ip yb2 xb2 vdd vdd pmos_lvt l=20n nfin=1
Nb2in yb2 xb2 vss vss nmos_lvt l=20n nfin=1

* EARLY BIT, RETIMED TO THE RISING EDGE
Nb3tn yb2 ckp xb3 vss nmos_lvt l=20n nfin=1
Nb3tp yb2 ckn xb3 vdd pmos_lvt l=20n nfin=1
Nb3ip yb3 xb3 vdd vdd pmos_lvt l=20n nfin=1
Nb3in yb3 xb3 vss vss nmos_lvt l=20n nfin=1
Nb4p q0 yb3 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity, drives the next stage input
Nb4n q0 yb3 vss vss nmos_lvt l=20n nfin=1

* BLEEDS
Rb_xa1 xa1 vss {100meg*rscale}
Rb_xa2 xa2 vss {100meg*rscale}
Rb_xb1 xb1 vss {100meg*rscale}
Rb_xb2 xb2 vss {100meg*rscale}
Rb_xb3 xb3 vss {100meg*rscale}

* WIRE LOADS
Cw_late1 late1 vss {0.15f*wire_scale}
Cw_late2 late2 vss {0.15f*wire_scale}
Cw_late3 late3 vss {0.15f*wire_scale}
Cw_late4 late4 vss {0.15f*wire_scale}
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_xa1 xa1 vss {0.15f*wire_scale}
Cw_ya1 ya1 vss {0.15f*wire_scale}
Cw_xa2 xa2 vss {0.15f*wire_scale}
Cw_xb1 xb1 vss {0.15f*wire_scale}
Cw_yb1 yb1 vss {0.15f*wire_scale}
Cw_xb2 xb2 vss {0.15f*wire_scale}
Cw_yb2 yb2 vss {0.15f*wire_scale}
Cw_xb3 xb3 vss {0.15f*wire_scale}
Cw_yb3 yb3 vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}

.ends rx_demux2
