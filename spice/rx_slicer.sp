.subckt rx_slicer in vref cal_en ck trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* DATA INPUT SELECT
Ncn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ncp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ndn in cal_b gate_data vss nmos_lvt l=20n nfin=4 $ four fins, so its threshold spread moves the gate's kickback little
Ndp in cal_en gate_data vdd pmos_lvt l=20n nfin=4 $ same as the NMOS half
Nkn vref cal_en gate_data vss nmos_lvt l=20n nfin=4 $ same as the data switch, so calibration sees the same kickback
Nkp vref cal_b gate_data vdd pmos_lvt l=20n nfin=4 $ same as the data switch

* TRIM BIAS
* One master current sets the sources and, through a copy, the sink master, and every device
* in the chain carries the same degeneration as the weights it sets. Each current device is
* stacked two high, because a single one let the sinks gain about 9% and the sources lose 4%
* between the long tap and the split-die tap. The low-threshold flavour left the masters at
* a gate voltage near 60 mV, below saturation, so these are lvt.
* A unit carries only about 8 nA at tt. The net current into vref scales with it, most of all
* at code 0 on the long-route tap, where the gate node sits near 70 mV and the sinks leave
* saturation. Rtrim is sized with the unit for the step.
Rbias_src vdd bias_src {937.5k*rscale}
Nbias bias_p bias_p bias_mid vdd pmos_lvt l=20n nfin=16 $ sixteen units, so its spread is shared by sixteen fins
Nbias_high bias_mid bias_p bias_src vdd pmos_lvt l=20n nfin=16
Rbias bias_p vss {3.6Meg*rscale}
Rsink_src vdd sink_src {990k*rscale}
Nsink_mirror bias_n bias_p mirror_mid vdd pmos_lvt l=20n nfin=16 $ its resistor is 6% above the master's, which centres the net vref current over the common modes
Nsink_mirror_high mirror_mid bias_p sink_src vdd pmos_lvt l=20n nfin=16
Nsink_diode bias_n bias_n sink_mid vss nmos_lvt l=20n nfin=32 $ sink master, two fins a unit like the sinks
Nsink_diode_low sink_mid bias_n sink_deg vss nmos_lvt l=20n nfin=32
Rsink_deg sink_deg vss {212.85k*rscale}

* TRIM WEIGHTS
* Each bit steers a source and an equal sink between the reference gate node and vref, the
* source to the gate and the sink to vref when the bit is set. The current through Rtrim then
* runs from (2*code-31) units and returns in vref itself, so the slicer's net current into
* vref is the sources' total less the sinks' total at every code. Steering to a return
* outside vref would instead send the whole code-dependent Rtrim current through vref.
Rsrc4 vdd src4 {937.5k*rscale}
Nsrc4 psteer4 bias_p src_mid4 vdd pmos_lvt l=20n nfin=16 $ weight 16
Nsrc4_high src_mid4 bias_p src4 vdd pmos_lvt l=20n nfin=16
Npgate4 psteer4 trim_b4 trim_out vdd pmos_slvt l=20n nfin=2
Npvref4 psteer4 trim4 vref vdd pmos_slvt l=20n nfin=2
Rsnk4 snk4 vss {212.85k*rscale}
Nsnk4 nsteer4 bias_n snk_mid4 vss nmos_lvt l=20n nfin=32 $ weight 16, two fins a unit for matching
Nsnk4_low snk_mid4 bias_n snk4 vss nmos_lvt l=20n nfin=32
Nngate4 nsteer4 trim_b4 trim_out vss nmos_lvt l=20n nfin=2
Nnvref4 nsteer4 trim4 vref vss nmos_lvt l=20n nfin=2
Ntn4 trim_b4 trim4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp4 trim_b4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc3 vdd src3 {1.875Meg*rscale}
Nsrc3 psteer3 bias_p src_mid3 vdd pmos_lvt l=20n nfin=8 $ weight 8
Nsrc3_high src_mid3 bias_p src3 vdd pmos_lvt l=20n nfin=8
Npgate3 psteer3 trim_b3 trim_out vdd pmos_slvt l=20n nfin=2
Npvref3 psteer3 trim3 vref vdd pmos_slvt l=20n nfin=2
Rsnk3 snk3 vss {425.7k*rscale}
Nsnk3 nsteer3 bias_n snk_mid3 vss nmos_lvt l=20n nfin=16 $ weight 8, two fins a unit for matching
Nsnk3_low snk_mid3 bias_n snk3 vss nmos_lvt l=20n nfin=16
Nngate3 nsteer3 trim_b3 trim_out vss nmos_lvt l=20n nfin=2
Nnvref3 nsteer3 trim3 vref vss nmos_lvt l=20n nfin=2
Ntn3 trim_b3 trim3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp3 trim_b3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc2 vdd src2 {3.75Meg*rscale}
Nsrc2 psteer2 bias_p src_mid2 vdd pmos_lvt l=20n nfin=4 $ weight 4
Nsrc2_high src_mid2 bias_p src2 vdd pmos_lvt l=20n nfin=4
Npgate2 psteer2 trim_b2 trim_out vdd pmos_slvt l=20n nfin=1
Npvref2 psteer2 trim2 vref vdd pmos_slvt l=20n nfin=1
Rsnk2 snk2 vss {851.4k*rscale}
Nsnk2 nsteer2 bias_n snk_mid2 vss nmos_lvt l=20n nfin=8 $ weight 4, two fins a unit for matching
Nsnk2_low snk_mid2 bias_n snk2 vss nmos_lvt l=20n nfin=8
Nngate2 nsteer2 trim_b2 trim_out vss nmos_lvt l=20n nfin=1
Nnvref2 nsteer2 trim2 vref vss nmos_lvt l=20n nfin=1
Ntn2 trim_b2 trim2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp2 trim_b2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc1 vdd src1 {7.5Meg*rscale}
Nsrc1 psteer1 bias_p src_mid1 vdd pmos_lvt l=20n nfin=2 $ weight 2
Nsrc1_high src_mid1 bias_p src1 vdd pmos_lvt l=20n nfin=2
Npgate1 psteer1 trim_b1 trim_out vdd pmos_slvt l=20n nfin=1
Npvref1 psteer1 trim1 vref vdd pmos_slvt l=20n nfin=1
Rsnk1 snk1 vss {1.7028Meg*rscale}
Nsnk1 nsteer1 bias_n snk_mid1 vss nmos_lvt l=20n nfin=4 $ weight 2, two fins a unit for matching
Nsnk1_low snk_mid1 bias_n snk1 vss nmos_lvt l=20n nfin=4
Nngate1 nsteer1 trim_b1 trim_out vss nmos_lvt l=20n nfin=1
Nnvref1 nsteer1 trim1 vref vss nmos_lvt l=20n nfin=1
Ntn1 trim_b1 trim1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp1 trim_b1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

Rsrc0 vdd src0 {15Meg*rscale}
Nsrc0 psteer0 bias_p src_mid0 vdd pmos_lvt l=20n nfin=1 $ weight 1
Nsrc0_high src_mid0 bias_p src0 vdd pmos_lvt l=20n nfin=1
Npgate0 psteer0 trim_b0 trim_out vdd pmos_slvt l=20n nfin=1
Npvref0 psteer0 trim0 vref vdd pmos_slvt l=20n nfin=1
Rsnk0 snk0 vss {3.4056Meg*rscale}
Nsnk0 nsteer0 bias_n snk_mid0 vss nmos_lvt l=20n nfin=2 $ weight 1, two fins a unit for matching
Nsnk0_low snk_mid0 bias_n snk0 vss nmos_lvt l=20n nfin=2
Nngate0 nsteer0 trim_b0 trim_out vss nmos_lvt l=20n nfin=1
Nnvref0 nsteer0 trim0 vref vss nmos_lvt l=20n nfin=1
Ntn0 trim_b0 trim0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntp0 trim_b0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum

* SERIES RESISTOR
* About 4.6 mV a code at tt.
Rtrim vref trim_out {300k*rscale}
Ctrim trim_out vss {20f*cscale}

* REFERENCE GATE SWITCH
* This always-on copy of the data switch gives both input gates the same source impedance, so the tail kickback stays common mode.
Nrn trim_out vdd gate_ref vss nmos_lvt l=20n nfin=4 $ copy of the data switch
Nrp trim_out vss gate_ref vdd pmos_lvt l=20n nfin=4 $ copy of the data switch

* STRONGARM
Ntail tail ck vdd vdd pmos_slvt l=20n nfin=12 $ twice the pair, keeps the pair in saturation at the split-die tap cold
Nin_data x_data gate_data tail vdd pmos_slvt l=20n nfin=6 $ sized for 5 mV in 40 ps at the split-die tap (0.3675 V) at ss_cold
Nin_ref x_ref gate_ref tail vdd pmos_slvt l=20n nfin=6 $ matches the data side
Npx_data outn outp x_data vdd pmos_lvt l=20n nfin=6 $ as the pair, since its threshold counts about as much as the pair's at the long tap
Npx_ref outp outn x_ref vdd pmos_lvt l=20n nfin=6 $ as the pair, since its threshold counts about as much as the pair's at the long tap
Nnx_data outn outp vss vss nmos_lvt l=20n nfin=4 $ regenerates against the latch input
Nnx_ref outp outn vss vss nmos_lvt l=20n nfin=4 $ regenerates against the latch input

* RESET
Nrst_xd x_data ck vss vss nmos_lvt l=20n nfin=1 $ clears x_data within the high half
Nrst_xr x_ref ck vss vss nmos_lvt l=20n nfin=1 $ clears x_ref within the high half
Nrst_on outn ck vss vss nmos_lvt l=20n nfin=2 $ two fins, since one left the last decision's 2 mV on the outputs at ss_hot
Nrst_op outp ck vss vss nmos_lvt l=20n nfin=2 $ two fins, since one left the last decision's 2 mV on the outputs at ss_hot
Nrst_tail tail ck vss vss nmos_lvt l=20n nfin=1 $ empties the tail, which otherwise starts each evaluation at a level set by the clock rate

* KICKBACK CANCEL
* Each evaluation pushes charge from the pair's gate through its switch into Ctrim and each
* reset draws it back, so under a running clock trim_out sat about 4 mV (tt) below its
* stopped-clock level at every clock fall. A copy of the input device with source and drain
* on ck moves the opposite charge at each edge.
Ncancel ck trim_out ck vdd pmos_slvt l=20n nfin=6 $ six fins as the pair, since ck swings as the pair's tail and drains do, inverted

* WIRE LOAD
Cw_cal_b cal_b vss {0.15f*wire_scale}
Cw_gate_data gate_data vss {0.15f*wire_scale}
Cw_bias_src bias_src vss {0.15f*wire_scale}
Cw_bias_mid bias_mid vss {0.15f*wire_scale}
Cw_mirror_mid mirror_mid vss {0.15f*wire_scale}
Cw_bias_p bias_p vss {0.15f*wire_scale}
Cw_sink_src sink_src vss {0.15f*wire_scale}
Cw_bias_n bias_n vss {0.15f*wire_scale}
Cw_sink_deg sink_deg vss {0.15f*wire_scale}
Cw_sink_mid sink_mid vss {0.15f*wire_scale}
Cw_src4 src4 vss {0.15f*wire_scale}
Cw_src_mid4 src_mid4 vss {0.15f*wire_scale}
Cw_psteer4 psteer4 vss {0.15f*wire_scale}
Cw_snk4 snk4 vss {0.15f*wire_scale}
Cw_snk_mid4 snk_mid4 vss {0.15f*wire_scale}
Cw_nsteer4 nsteer4 vss {0.15f*wire_scale}
Cw_trim_b4 trim_b4 vss {0.15f*wire_scale}
Cw_src3 src3 vss {0.15f*wire_scale}
Cw_src_mid3 src_mid3 vss {0.15f*wire_scale}
Cw_psteer3 psteer3 vss {0.15f*wire_scale}
Cw_snk3 snk3 vss {0.15f*wire_scale}
Cw_snk_mid3 snk_mid3 vss {0.15f*wire_scale}
Cw_nsteer3 nsteer3 vss {0.15f*wire_scale}
Cw_trim_b3 trim_b3 vss {0.15f*wire_scale}
Cw_src2 src2 vss {0.15f*wire_scale}
Cw_src_mid2 src_mid2 vss {0.15f*wire_scale}
Cw_psteer2 psteer2 vss {0.15f*wire_scale}
Cw_snk2 snk2 vss {0.15f*wire_scale}
Cw_snk_mid2 snk_mid2 vss {0.15f*wire_scale}
Cw_nsteer2 nsteer2 vss {0.15f*wire_scale}
Cw_trim_b2 trim_b2 vss {0.15f*wire_scale}
Cw_src1 src1 vss {0.15f*wire_scale}
Cw_src_mid1 src_mid1 vss {0.15f*wire_scale}
Cw_psteer1 psteer1 vss {0.15f*wire_scale}
Cw_snk1 snk1 vss {0.15f*wire_scale}
Cw_snk_mid1 snk_mid1 vss {0.15f*wire_scale}
Cw_nsteer1 nsteer1 vss {0.15f*wire_scale}
Cw_trim_b1 trim_b1 vss {0.15f*wire_scale}
Cw_src0 src0 vss {0.15f*wire_scale}
Cw_src_mid0 src_mid0 vss {0.15f*wire_scale}
Cw_psteer0 psteer0 vss {0.15f*wire_scale}
Cw_snk0 snk0 vss {0.15f*wire_scale}
Cw_snk_mid0 snk_mid0 vss {0.15f*wire_scale}
Cw_nsteer0 nsteer0 vss {0.15f*wire_scale}
Cw_trim_b0 trim_b0 vss {0.15f*wire_scale}
Cw_trim_out trim_out vss {0.15f*wire_scale}
Cw_gate_ref gate_ref vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_x_data x_data vss {0.15f*wire_scale}
Cw_x_ref x_ref vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends rx_slicer
