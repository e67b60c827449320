.subckt clk_receiver inp inn ck ckb vdd vss

* AC COUPLING
Ccp inp ap {10f*cscale}
Ccn inn an {10f*cscale}
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}

* SELF-BIASED INPUT INVERTERS
* The feedback resistor biases each input at its own trip point. It is made large so that
* the coupling corner stays far below 8 GHz, at the cost of about 2 ns of settling at ss_cold.
Rfp bp ap {100k*rscale}
Rfn bn an {100k*rscale}
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=1 $ one fin, bias current is paid all the time
Nap_n bp ap vss vss nmos_lvt l=20n nfin=1
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=1
Nan_n bn an vss vss nmos_lvt l=20n nfin=1
Cw_bp bp vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}

* GAIN STAGE
Nbp_p cp bp vdd vdd pmos_lvt l=20n nfin=2 $ same ratio as the input stage, so it sits at its trip point
Nbp_n cp bp vss vss nmos_lvt l=20n nfin=2
Nbn_p cn bn vdd vdd pmos_lvt l=20n nfin=2
Nbn_n cn bn vss vss nmos_lvt l=20n nfin=2
Cw_cp cp vss {0.15f*wire_scale}
Cw_cn cn vss {0.15f*wire_scale}

* CROSS-COUPLED PAIR
* Half the strength of the gain stage, so it sharpens the crossing without latching.
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=1
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=1
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=1
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=1

* OUTPUT INVERTERS
Nop_p ck cn vdd vdd pmos_lvt l=20n nfin=2 $ two fins into one clock buffer input
Nop_n ck cn vss vss nmos_lvt l=20n nfin=2
Non_p ckb cp vdd vdd pmos_lvt l=20n nfin=2
Non_n ckb cp vss vss nmos_lvt l=20n nfin=2
Cw_ck ck vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
.ends clk_receiver
