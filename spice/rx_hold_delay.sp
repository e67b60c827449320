.subckt rx_hold_delay in out vdd vss

* FOUR MINIMUM INVERTERS
* Regular threshold, so the delay slows with the divider's own delay stages at the slow
* corners. Their sum holds the odd decision past the close of the 4 GHz demux's master.
Np1 n1 in vdd vdd pmos_rvt l=20n nfin=1
Nn1 n1 in vss vss nmos_rvt l=20n nfin=1
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=1
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=1
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=1
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=1
Np4 out n3 vdd vdd pmos_rvt l=20n nfin=1
Nn4 out n3 vss vss nmos_rvt l=20n nfin=1

Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends rx_hold_delay
