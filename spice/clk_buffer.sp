.subckt clk_buffer in out vdd vss

* TWO-STAGE TAPER
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=88 $ a quarter of each output device
Nin_n mid in vss vss nmos_lvt l=20n nfin=64
Cw_mid mid vss {0.15f*wire_scale}
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=352 $ with equal fins the spine rose 5.5 ps slower than it fell at ss_hot with doubled wire loads
Nout_n out mid vss vss nmos_lvt l=20n nfin=256 $ drives the spine rail to rail at ss_cold with every wire load doubled
Cw_out out vss {0.15f*wire_scale}
.ends clk_buffer
