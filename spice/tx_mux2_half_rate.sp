.subckt tx_mux2_half_rate d0 d1 ck ckb q vdd vss

* D0 LATCH, OPEN WHILE CK LOW
* The latches are dynamic, with no keeper, to save devices. A stopped clock loses the held bit.
Nmp_d0_in d0_pu d0 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Nmp_d0_ck d0_latch ck d0_pu vdd pmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d0_ck d0_latch ckb d0_pd vss nmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d0_in d0_pd d0 vss vss nmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Cw_d0_pu d0_pu vss {0.15f*wire_scale}
Cw_d0_pd d0_pd vss {0.15f*wire_scale}
Cw_d0_latch d0_latch vss {0.15f*wire_scale}

Nmp_d0_restore d0_held d0_latch vdd vdd pmos_slvt l=20n nfin=1 $ one fin, drives one select gate
Nmn_d0_restore d0_held d0_latch vss vss nmos_slvt l=20n nfin=1 $ one fin, drives one select gate
Cw_d0_held d0_held vss {0.15f*wire_scale}

* D1 MASTER, OPEN WHILE CK LOW
Nmp_d1_in d1_pu d1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, matches the d0 latch
Nmp_d1_ck d1_master ck d1_pu vdd pmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_ck d1_master ckb d1_pd vss nmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_in d1_pd d1 vss vss nmos_slvt l=20n nfin=1 $ one fin, matches the d0 latch
Cw_d1_pu d1_pu vss {0.15f*wire_scale}
Cw_d1_pd d1_pd vss {0.15f*wire_scale}
Cw_d1_master d1_master vss {0.15f*wire_scale}

* D1 SLAVE, OPEN WHILE CK HIGH
Nmp_d1_slave_in d1s_pu d1_master vdd vdd pmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Nmp_d1_slave_ck d1_slave ckb d1s_pu vdd pmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_slave_ck d1_slave ck d1s_pd vss nmos_slvt l=20n nfin=1 $ one fin, as the data device
Nmn_d1_slave_in d1s_pd d1_master vss vss nmos_slvt l=20n nfin=1 $ one fin, settles well inside the 62.5 ps half cycle
Cw_d1s_pu d1s_pu vss {0.15f*wire_scale}
Cw_d1s_pd d1s_pd vss {0.15f*wire_scale}
Cw_d1_slave d1_slave vss {0.15f*wire_scale}

* SELECT
Nmp_sel0_in sel0_pu d0_held vdd vdd pmos_slvt l=20n nfin=2 $ two fins, sets the edge into the output inverter
Nmp_sel0_ck select ckb sel0_pu vdd pmos_slvt l=20n nfin=2 $ two fins, as the data device
Nmn_sel0_ck select ck sel0_pd vss nmos_slvt l=20n nfin=2 $ two fins, as the data device
Nmn_sel0_in sel0_pd d0_held vss vss nmos_slvt l=20n nfin=2 $ two fins, sets the edge into the output inverter
Cw_sel0_pu sel0_pu vss {0.15f*wire_scale}
Cw_sel0_pd sel0_pd vss {0.15f*wire_scale}

Nmp_sel1_in sel1_pu d1_slave vdd vdd pmos_slvt l=20n nfin=2 $ two fins, sets the edge into the output inverter
Nmp_sel1_ck select ck sel1_pu vdd pmos_slvt l=20n nfin=2 $ two fins, as the data device
Nmn_sel1_ck select ckb sel1_pd vss nmos_slvt l=20n nfin=2 $ two fins, as the data device
Nmn_sel1_in sel1_pd d1_slave vss vss nmos_slvt l=20n nfin=2 $ two fins, sets the edge into the output inverter
Cw_sel1_pu sel1_pu vss {0.15f*wire_scale}
Cw_sel1_pd sel1_pd vss {0.15f*wire_scale}
Cw_select select vss {0.15f*wire_scale}

* OUTPUT
Nmp_out q select vdd vdd pmos_slvt l=20n nfin=4 $ four fins, edge under 12 ps into the predriver at ss
Nmn_out q select vss vss nmos_slvt l=20n nfin=4 $ four fins, edge under 12 ps into the predriver at ss
Cw_q q vss {0.15f*wire_scale}

.ends tx_mux2_half_rate
