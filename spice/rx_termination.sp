.subckt rx_termination pad term_en vdd vss
Rterm pad mid {42*rscale} $ the switch adds about 8 at tt
Nsw mid term_en vss vss nmos_lvt l=20n nfin=640 $ about 8 ohm at 0.7 V gate, a sixth of the 50
Cw_mid mid vss {0.15f*wire_scale}
.ends rx_termination
