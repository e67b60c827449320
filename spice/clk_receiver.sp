.subckt clk_receiver inp inn ck ckb vdd vss

* AC COUPLING
Ccp inp ap {80f*cscale} $ large against the 32-fin input gates, ap keeps about 94% of the pad swing at tt
Ccn inn an {80f*cscale}
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}

* SELF-BIASED INPUT INVERTERS
* The feedback resistor biases each input at its own trip point. The bias loop settles in
* about 0.3 ns at tt, and its corner, near 2 GHz, stays well below the 8 GHz clock. With a
* large swing the loop sets the duty of bp from the trip point, so a trip-point offset between
* the two inputs becomes sampling skew (about 2 ps sigma with one fin). The input stages are
* sized for that, not for speed, and pay their bias current all the time.
Rfp bp ap {3.2k*rscale}
Rfn bn an {3.2k*rscale}
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=32
Nap_n bp ap vss vss nmos_lvt l=20n nfin=32
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=32
Nan_n bn an vss vss nmos_lvt l=20n nfin=32
Cw_bp bp vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}

* GAIN STAGE
Nbp_p cp bp vdd vdd pmos_lvt l=20n nfin=16 $ same ratio as the input stage, so it sits at its trip point
Nbp_n cp bp vss vss nmos_lvt l=20n nfin=16
Nbn_p cn bn vdd vdd pmos_lvt l=20n nfin=16
Nbn_n cn bn vss vss nmos_lvt l=20n nfin=16
Cw_cp cp vss {0.15f*wire_scale}
Cw_cn cn vss {0.15f*wire_scale}

* CROSS-COUPLED PAIR
* Half the strength of the gain stage, so it sharpens the crossing without latching.
Nxp_p cn cp vdd vdd pmos_lvt l=20n nfin=8
Nxp_n cn cp vss vss nmos_lvt l=20n nfin=8
Nxn_p cp cn vdd vdd pmos_lvt l=20n nfin=8
Nxn_n cp cn vss vss nmos_lvt l=20n nfin=8

* OUTPUT INVERTERS
Nop_p ck cn vdd vdd pmos_lvt l=20n nfin=16 $ a quarter of the clock buffer's first stage
Nop_n ck cn vss vss nmos_lvt l=20n nfin=16
Non_p ckb cp vdd vdd pmos_lvt l=20n nfin=16
Non_n ckb cp vss vss nmos_lvt l=20n nfin=16
Cw_ck ck vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
.ends clk_receiver
