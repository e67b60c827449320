.subckt tx_mux2_half_rate d0 d1 ck ckb q vdd vss

* D0 LATCH, OPEN WHILE CK LOW
* The latches are dynamic, with no keeper, to save devices. A stopped clock loses the held bit.
Nmn_d0_pass d0 ckb d0_latch vss nmos_slvt l=20n nfin=2 $ two fins, settles inside the setup window at ss
Nmp_d0_pass d0 ck d0_latch vdd pmos_slvt l=20n nfin=2 $ as the N device
Cw_d0_latch d0_latch vss {0.15f*wire_scale}

Nmp_x0 x0 d0_latch vdd vdd pmos_slvt l=20n nfin=2 $ two fins, drives the select pass gate
Nmn_x0 x0 d0_latch vss vss nmos_slvt l=20n nfin=2 $ two fins, drives the select pass gate
Cw_x0 x0 vss {0.15f*wire_scale}

* D1 MASTER, OPEN WHILE CK LOW
Nmn_d1_pass d1 ckb d1_master vss nmos_slvt l=20n nfin=2 $ same as the d0 latch
Nmp_d1_pass d1 ck d1_master vdd pmos_slvt l=20n nfin=2 $ same as the d0 latch
Cw_d1_master d1_master vss {0.15f*wire_scale}

Nmp_d1_restore d1_bar d1_master vdd vdd pmos_slvt l=20n nfin=2 $ same load on d1 as x0 on d0
Nmn_d1_restore d1_bar d1_master vss vss nmos_slvt l=20n nfin=2 $ same load on d1 as x0 on d0
Cw_d1_bar d1_bar vss {0.15f*wire_scale}

* D1 SLAVE, OPEN WHILE CK HIGH
Nmp_d1_slave_in d1s_pu d1_bar vdd vdd pmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Nmp_d1_slave_ck d1_slave ckb d1s_pu vdd pmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_slave_ck d1_slave ck d1s_pd vss nmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_slave_in d1s_pd d1_bar vss vss nmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Cw_d1s_pu d1s_pu vss {0.15f*wire_scale}
Cw_d1s_pd d1s_pd vss {0.15f*wire_scale}
Cw_d1_slave d1_slave vss {0.15f*wire_scale}

Nmp_x1 x1 d1_slave vdd vdd pmos_slvt l=20n nfin=2 $ same as x0
Nmn_x1 x1 d1_slave vss vss nmos_slvt l=20n nfin=2 $ same as x0
Cw_x1 x1 vss {0.15f*wire_scale}

* SELECT
* Pass gates from static inverters, so the select node has no stack node to share charge
* with. Clocked inverters here made an edge after a single bit 4 to 7 ps earlier than one
* after a run at ss_hot with doubled wire loads, which narrowed isolated bits.
Nmn_select0 x0 ck select vss nmos_slvt l=20n nfin=3 $ three fins, sets the edge into the output inverter
Nmp_select0 x0 ckb select vdd pmos_slvt l=20n nfin=3 $ as the N device
Nmn_select1 x1 ckb select vss nmos_slvt l=20n nfin=3 $ same as the d0 pass gate
Nmp_select1 x1 ck select vdd pmos_slvt l=20n nfin=3 $ same as the d0 pass gate
Cw_select select vss {0.15f*wire_scale}

* OUTPUT
Nmp_out q select vdd vdd pmos_slvt l=20n nfin=4 $ four fins, edge under 12 ps into the predriver at ss
Nmn_out q select vss vss nmos_slvt l=20n nfin=4 $ four fins, edge under 12 ps into the predriver at ss
Cw_q q vss {0.15f*wire_scale}

.ends tx_mux2_half_rate
