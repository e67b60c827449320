.subckt tx_clock_buffer in out vdd vss

* INPUT STAGE
Nmp_in mid in vdd vdd pmos_slvt l=20n nfin=2 $ two fins, keeps the kit-cell driver fast
Nmn_in mid in vss vss nmos_slvt l=20n nfin=2 $ same as the PMOS, so both edges match
Cw_mid mid vss {0.15f*wire_scale}

* OUTPUT STAGE
Nmp_out out mid vdd vdd pmos_slvt l=20n nfin=6 $ fan-out of three, drives up to twenty clock fins
Nmn_out out mid vss vss nmos_slvt l=20n nfin=6 $ same as the PMOS, so both edges match
Cw_out out vss {0.15f*wire_scale}

.ends tx_clock_buffer
