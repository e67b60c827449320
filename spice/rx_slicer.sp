.subckt rx_slicer in vref cal_en ck trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* DATA INPUT SELECT
Ncn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ncp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ndn in cal_b gate_data vss nmos_lvt l=20n nfin=2 $ carries the low half of the pad swing, under 1 fF at the pad
Ndp in cal_en gate_data vdd pmos_lvt l=20n nfin=2 $ carries the high half of the short-route swing
Nkn vref cal_en gate_data vss nmos_lvt l=20n nfin=2 $ same as the data switch, so calibration sees the same kickback
Nkp vref cal_b gate_data vdd pmos_lvt l=20n nfin=2 $ same as the data switch

* TRIM BIAS
Rbias_src vdd bias_src {3.2Meg*rscale}
Nbias bias_p bias_p bias_src vdd pmos_slvt l=20n nfin=1 $ unit master near 35 nA, lowest threshold for headroom
Rbias bias_p vss {12.8Meg*rscale}
Rsink_src vdd sink_src {3.2Meg*rscale}
Nsink_mirror bias_n bias_p sink_src vdd pmos_slvt l=20n nfin=1 $ unit copy that feeds the sink master
* The sinks and their master are stacked two high to cut the drain-voltage pull between the two route common modes.
Nsink_diode bias_n bias_n sink_mid vss nmos_slvt l=20n nfin=1 $ unit master
Nsink_diode_low sink_mid bias_n vss vss nmos_slvt l=20n nfin=1 $ unit master

* TRIM SOURCES
* Every weight is steered either to the reference gate or to vref, so the current drawn from vref does not change with the code.
Rsrc4 vdd src4 {200k*rscale}
Nsrc4 steer4 bias_p src4 vdd pmos_slvt l=20n nfin=16 $ weight 16, degenerated so the weights hold against threshold spread
Ngate4 steer4 trim_b4 trim_out vdd pmos_slvt l=20n nfin=2 $ passes weight 16 near the long-route tap
Nvref4 steer4 trim4 vref vdd pmos_slvt l=20n nfin=2 $ passes weight 16 near the long-route tap
Ntn4 trim_b4 trim4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp4 trim_b4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc3 vdd src3 {400k*rscale}
Nsrc3 steer3 bias_p src3 vdd pmos_slvt l=20n nfin=8 $ weight 8, degenerated so the weights hold against threshold spread
Ngate3 steer3 trim_b3 trim_out vdd pmos_slvt l=20n nfin=2 $ passes weight 8 near the long-route tap
Nvref3 steer3 trim3 vref vdd pmos_slvt l=20n nfin=2 $ passes weight 8 near the long-route tap
Ntn3 trim_b3 trim3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp3 trim_b3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc2 vdd src2 {800k*rscale}
Nsrc2 steer2 bias_p src2 vdd pmos_slvt l=20n nfin=4 $ weight 4, degenerated so the weights hold against threshold spread
Ngate2 steer2 trim_b2 trim_out vdd pmos_slvt l=20n nfin=1 $ passes weight 4 near the long-route tap
Nvref2 steer2 trim2 vref vdd pmos_slvt l=20n nfin=1 $ passes weight 4 near the long-route tap
Ntn2 trim_b2 trim2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp2 trim_b2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc1 vdd src1 {1600k*rscale}
Nsrc1 steer1 bias_p src1 vdd pmos_slvt l=20n nfin=2 $ weight 2, degenerated so the weights hold against threshold spread
Ngate1 steer1 trim_b1 trim_out vdd pmos_slvt l=20n nfin=1 $ passes weight 2 near the long-route tap
Nvref1 steer1 trim1 vref vdd pmos_slvt l=20n nfin=1 $ passes weight 2 near the long-route tap
Ntn1 trim_b1 trim1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp1 trim_b1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc0 vdd src0 {3200k*rscale}
Nsrc0 steer0 bias_p src0 vdd pmos_slvt l=20n nfin=1 $ weight 1, degenerated so the weights hold against threshold spread
Ngate0 steer0 trim_b0 trim_out vdd pmos_slvt l=20n nfin=1 $ passes weight 1 near the long-route tap
Nvref0 steer0 trim0 vref vdd pmos_slvt l=20n nfin=1 $ passes weight 1 near the long-route tap
Ntn0 trim_b0 trim0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp0 trim_b0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

* TRIM SINKS AND SERIES RESISTOR
Nsink_gate trim_out bias_n gate_mid vss nmos_slvt l=20n nfin=15 $ sets code 16 near zero at both common modes
Nsink_gate_low gate_mid bias_n vss vss nmos_slvt l=20n nfin=15 $ sets code 16 near zero at both common modes
Nsink_vref vref bias_n vref_mid vss nmos_slvt l=20n nfin=15 $ returns what the sources put into vref
Nsink_vref_low vref_mid bias_n vss vss nmos_slvt l=20n nfin=15 $ returns what the sources put into vref
Rtrim vref trim_out {128k*rscale}
Ctrim trim_out vss {30f*cscale}

* REFERENCE GATE SWITCH
* This always-on copy of the data switch gives both input gates the same source impedance, so the tail kickback stays common mode.
Nrn trim_out vdd gate_ref vss nmos_lvt l=20n nfin=2 $ copy of the data switch
Nrp trim_out vss gate_ref vdd pmos_lvt l=20n nfin=2 $ copy of the data switch

* STRONGARM
Ntail tail ck vdd vdd pmos_slvt l=20n nfin=8 $ twice the pair, keeps the pair in saturation at vdd/2 cold
Nin_data x_data gate_data tail vdd pmos_slvt l=20n nfin=4 $ sized for 5 mV at the short-route common mode at ss_cold
Nin_ref x_ref gate_ref tail vdd pmos_slvt l=20n nfin=4 $ matches the data side
Npx_data outn outp x_data vdd pmos_lvt l=20n nfin=2 $ half the pair
Npx_ref outp outn x_ref vdd pmos_lvt l=20n nfin=2 $ half the pair
Nnx_data outn outp vss vss nmos_lvt l=20n nfin=2 $ regenerates against the latch input
Nnx_ref outp outn vss vss nmos_lvt l=20n nfin=2 $ regenerates against the latch input

* RESET
Nrst_xd x_data ck vss vss nmos_lvt l=20n nfin=1 $ clears x_data within the high half
Nrst_xr x_ref ck vss vss nmos_lvt l=20n nfin=1 $ clears x_ref within the high half
Nrst_on outn ck vss vss nmos_lvt l=20n nfin=1 $ clears outn within the high half
Nrst_op outp ck vss vss nmos_lvt l=20n nfin=1 $ clears outp within the high half

* WIRE LOAD
Cw_cal_b cal_b vss {0.15f*wire_scale}
Cw_gate_data gate_data vss {0.15f*wire_scale}
Cw_bias_src bias_src vss {0.15f*wire_scale}
Cw_bias_p bias_p vss {0.15f*wire_scale}
Cw_sink_src sink_src vss {0.15f*wire_scale}
Cw_bias_n bias_n vss {0.15f*wire_scale}
Cw_sink_mid sink_mid vss {0.15f*wire_scale}
Cw_src4 src4 vss {0.15f*wire_scale}
Cw_steer4 steer4 vss {0.15f*wire_scale}
Cw_trim_b4 trim_b4 vss {0.15f*wire_scale}
Cw_src3 src3 vss {0.15f*wire_scale}
Cw_steer3 steer3 vss {0.15f*wire_scale}
Cw_trim_b3 trim_b3 vss {0.15f*wire_scale}
Cw_src2 src2 vss {0.15f*wire_scale}
Cw_steer2 steer2 vss {0.15f*wire_scale}
Cw_trim_b2 trim_b2 vss {0.15f*wire_scale}
Cw_src1 src1 vss {0.15f*wire_scale}
Cw_steer1 steer1 vss {0.15f*wire_scale}
Cw_trim_b1 trim_b1 vss {0.15f*wire_scale}
Cw_src0 src0 vss {0.15f*wire_scale}
Cw_steer0 steer0 vss {0.15f*wire_scale}
Cw_trim_b0 trim_b0 vss {0.15f*wire_scale}
Cw_gate_mid gate_mid vss {0.15f*wire_scale}
Cw_vref_mid vref_mid vss {0.15f*wire_scale}
Cw_trim_out trim_out vss {0.15f*wire_scale}
Cw_gate_ref gate_ref vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_x_data x_data vss {0.15f*wire_scale}
Cw_x_ref x_ref vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends rx_slicer
