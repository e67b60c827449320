.subckt clk_buffer in out vdd vss

* TWO-STAGE TAPER
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=64 $ a quarter of the output stage
Nin_n mid in vss vss nmos_lvt l=20n nfin=64
Cw_mid mid vss {0.15f*wire_scale}
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=256 $ drives the spine rail to rail at ss_cold with every wire load doubled
Nout_n out mid vss vss nmos_lvt l=20n nfin=256
Cw_out out vss {0.15f*wire_scale}
.ends clk_buffer
