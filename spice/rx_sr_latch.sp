.subckt rx_sr_latch s r q vdd vss
* Q SIDE NOR (R, QB)
Npq1 pq1 r vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up, drives q into the demux
Npq2 q qb pq1 vdd pmos_lvt l=20n nfin=2 $ series pull-up, drives q into the demux
Nnq1 q r vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nnq2 q qb vss vss nmos_lvt l=20n nfin=1 $ hold pull-down

* QB SIDE NOR (S, Q)
Npb1 pb1 s vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up, matches the q side
Npb2 qb q pb1 vdd pmos_lvt l=20n nfin=2 $ series pull-up, matches the q side
Nnb1 qb s vss vss nmos_lvt l=20n nfin=1 $ set pull-down
Nnb2 qb q vss vss nmos_lvt l=20n nfin=1 $ hold pull-down

Cw_pq1 pq1 vss {0.15f*wire_scale}
Cw_pb1 pb1 vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
.ends rx_sr_latch
