.subckt rx_demux2 d ck q0 q1 vdd vss

* LOCAL CLOCK
Nc1p ckn ck vdd vdd pmos_lvt l=20n nfin=1 $ the only load on the divider output
Nc1n ckn ck vss vss nmos_lvt l=20n nfin=1 $ the only load on the divider output
Nc2p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ fan-out of about six into the latch clocks
Nc2n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ fan-out of about six into the latch clocks

* LATE BIT, RISING-EDGE FLOP
* master, transparent while ck low
Na1tn d ckn xa1 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Na1tp d ckp xa1 vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Na1ip ya1 xa1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Na1in ya1 xa1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Na1kp1 ka1p ya1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Na1kp2 xa1 ckn ka1p vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Na1kn1 ka1n ya1 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Na1kn2 xa1 ckp ka1n vss nmos_lvt l=20n nfin=1 $ keeper, minimum
* slave, transparent while ck high
Na2tn ya1 ckp xa2 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Na2tp ya1 ckn xa2 vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Na2ip q1 xa2 vdd vdd pmos_lvt l=20n nfin=1 $ drives the next stage input directly
Na2in q1 xa2 vss vss nmos_lvt l=20n nfin=1 $ drives the next stage input directly
Na2kp1 ka2p q1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Na2kp2 xa2 ckp ka2p vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Na2kn1 ka2n q1 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Na2kn2 xa2 ckn ka2n vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* EARLY BIT, FALLING-EDGE FLOP
* master, transparent while ck high
Nb1tn d ckp xb1 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb1tp d ckn xb1 vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb1ip yb1 xb1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nb1in yb1 xb1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nb1kp1 kb1p yb1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb1kp2 xb1 ckp kb1p vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb1kn1 kb1n yb1 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nb1kn2 xb1 ckn kb1n vss nmos_lvt l=20n nfin=1 $ keeper, minimum
* slave, transparent while ck low
Nb2tn yb1 ckn xb2 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb2tp yb1 ckp xb2 vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb2ip yb2 xb2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nb2in yb2 xb2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nb2kp1 kb2p yb2 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb2kp2 xb2 ckn kb2p vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb2kn1 kb2n yb2 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nb2kn2 xb2 ckp kb2n vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* EARLY BIT, RETIMED TO THE RISING EDGE
Nb3tn yb2 ckp xb3 vss nmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb3tp yb2 ckn xb3 vdd pmos_lvt l=20n nfin=1 $ minimum, one gate load
Nb3ip yb3 xb3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nb3in yb3 xb3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nb3kp1 kb3p yb3 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb3kp2 xb3 ckp kb3p vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nb3kn1 kb3n yb3 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nb3kn2 xb3 ckn kb3n vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nb4p q0 yb3 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity, drives the next stage input
Nb4n q0 yb3 vss vss nmos_lvt l=20n nfin=1 $ restores polarity, drives the next stage input

* WIRE LOADS
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_xa1 xa1 vss {0.15f*wire_scale}
Cw_ya1 ya1 vss {0.15f*wire_scale}
Cw_ka1p ka1p vss {0.15f*wire_scale}
Cw_ka1n ka1n vss {0.15f*wire_scale}
Cw_xa2 xa2 vss {0.15f*wire_scale}
Cw_ka2p ka2p vss {0.15f*wire_scale}
Cw_ka2n ka2n vss {0.15f*wire_scale}
Cw_xb1 xb1 vss {0.15f*wire_scale}
Cw_yb1 yb1 vss {0.15f*wire_scale}
Cw_kb1p kb1p vss {0.15f*wire_scale}
Cw_kb1n kb1n vss {0.15f*wire_scale}
Cw_xb2 xb2 vss {0.15f*wire_scale}
Cw_yb2 yb2 vss {0.15f*wire_scale}
Cw_kb2p kb2p vss {0.15f*wire_scale}
Cw_kb2n kb2n vss {0.15f*wire_scale}
Cw_xb3 xb3 vss {0.15f*wire_scale}
Cw_yb3 yb3 vss {0.15f*wire_scale}
Cw_kb3p kb3p vss {0.15f*wire_scale}
Cw_kb3n kb3n vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}

.ends rx_demux2
