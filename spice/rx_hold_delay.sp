.subckt rx_hold_delay in out vdd vss

* EIGHT MINIMUM INVERTERS
* Regular threshold, so the delay slows with the divider's own delay stages at the slow
* corners. The first four hold the odd decision past the close of the 4 GHz demux's master,
* and the last four match the capture delay inside rx_demux2.
Np1 n1 in vdd vdd pmos_rvt l=20n nfin=1
Nn1 n1 in vss vss nmos_rvt l=20n nfin=1
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=1
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=1
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=1
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=1
Np4 n4 n3 vdd vdd pmos_rvt l=20n nfin=1
Nn4 n4 n3 vss vss nmos_rvt l=20n nfin=1
Np5 n5 n4 vdd vdd pmos_rvt l=20n nfin=1
Nn5 n5 n4 vss vss nmos_rvt l=20n nfin=1
Np6 n6 n5 vdd vdd pmos_rvt l=20n nfin=1
Nn6 n6 n5 vss vss nmos_rvt l=20n nfin=1
Np7 n7 n6 vdd vdd pmos_rvt l=20n nfin=1
Nn7 n7 n6 vss vss nmos_rvt l=20n nfin=1
Np8 out n7 vdd vdd pmos_rvt l=20n nfin=1
Nn8 out n7 vss vss nmos_rvt l=20n nfin=1

Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_n6 n6 vss {0.15f*wire_scale}
Cw_n7 n7 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends rx_hold_delay
