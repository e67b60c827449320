.subckt rx_divider2 ck ckb rst out outb vdd vss

* Both latches are dynamic. At the lowest input rate of 1 GHz a storage node holds for
* 500 ps, and each has a 100 Mohm bleed to vss so that the operating point converges at
* ss_cold.

* RESET INVERTER
* rst must fall clear of the rising edges of ck, or dividers released together can start
* one ck period apart.
Nrp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static, speed does not matter
Nrn rstb rst vss vss nmos_lvt l=20n nfin=1

* MASTER, TRANSPARENT WHILE CK LOW
Ntmn loop ckb a vss nmos_lvt l=20n nfin=1 $ drives one NOR gate
Ntmp loop ck a vdd pmos_lvt l=20n nfin=1
Nnmp1 xm a vdd vdd pmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-down
Nnmp2 ab rst xm vdd pmos_lvt l=20n nfin=2
Nnmn1 ab a vss vss nmos_lvt l=20n nfin=1 $ minimum
Nnmn2 ab rst vss vss nmos_lvt l=20n nfin=1 $ reset only
* The second divider's clock stands high through reset, so its master node would float and
* could toggle the divider at release. This pair sets the node high while ck is high in
* reset, so the first toggle comes at the first rising edge of ck after release.
Nrap1 xr rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset only
Nrap2 a ckb xr vdd pmos_lvt l=20n nfin=1

* SLAVE, TRANSPARENT WHILE CK HIGH
Ntsn ab ck c vss nmos_lvt l=20n nfin=1 $ drives one NAND gate
Ntsp ab ckb c vdd pmos_lvt l=20n nfin=1
Nndp1 cb c vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nndp2 cb rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset only
Nndn1 cb c xs vss nmos_lvt l=20n nfin=2 $ series pair, matches one-fin pull-up
Nndn2 xs rstb vss vss nmos_lvt l=20n nfin=2

* TOGGLE FEEDBACK
Nlp loop cb vdd vdd pmos_lvt l=20n nfin=1 $ short 10 GHz loop
Nln loop cb vss vss nmos_lvt l=20n nfin=1

* OUTPUT DELAY
* The outputs are delayed on purpose so that the 4 GHz demux samples half way between the even and
* odd latch transitions. The delay sits outside the toggle loop and does not limit the input rate.
* Single-device stages are used because stacked stages failed the operating point at 0 C.
Nd1p d1 cb vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, minimum
Nd1n d1 cb vss vss nmos_rvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_rvt l=20n nfin=1
Nd2n d2 d1 vss vss nmos_rvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_rvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_rvt l=20n nfin=1
Nd4p d4 d3 vdd vdd pmos_rvt l=20n nfin=1
Nd4n d4 d3 vss vss nmos_rvt l=20n nfin=1
Noutp out d4 vdd vdd pmos_lvt l=20n nfin=3 $ drives the next divider, two demux clocks and outb
Noutn out d4 vss vss nmos_lvt l=20n nfin=3

* outb follows out by one stage, as it followed the toggle loop's own inverter before
Noutbp outb out vdd vdd pmos_lvt l=20n nfin=3
Noutbn outb out vss vss nmos_lvt l=20n nfin=3

* BLEEDS
Rb_a a vss {100meg*rscale}
Rb_c c vss {100meg*rscale}

* WIRE LOADS
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_loop loop vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_ab ab vss {0.15f*wire_scale}
Cw_xm xm vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_cb cb vss {0.15f*wire_scale}
Cw_xs xs vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}

.ends rx_divider2
