.subckt clk_deskew ck code6 code5 code4 code3 code2 code1 code0 cko vdd vss

* INPUT
Nin_p s0 ck vdd vdd pmos_slvt l=20n nfin=1 $ low threshold, so s0 rises as fast as it falls at the slow corners
Nin_n s0 ck vss vss nmos_lvt l=20n nfin=1 $ one fin, seventeen of these hang on each clock buffer
Cw_s0 s0 vss {0.15f*wire_scale}

* FIRST HALF
* Every load is the gate of an NMOS whose source and drain go to ground through its code
* switch. The gate only loads the node above threshold, so the added delay spreads far less
* over the corners than an ideal capacitor would, but it slows a falling node more than a
* rising one. The second half repeats the first one node later, so each load has a twin
* that the same clock edge crosses the other way, and the two differences cancel.
* A loaded node still short of the rail when its next edge starts lets that edge out early,
* so a short clock phase shrinks at every loaded node. The stage P devices are slvt, the loads
* are slvt gates, which add more delay a fin, and each large load has a six-fin switch, so
* every node settles within a short phase. With lvt stages and loads and three-fin switches,
* the short route's far tap at ss_hot with doubled wire loads (high for 59.2 ps) left s25
* high for 19.8 ps at code 112, and higher codes lost pulses.
* The fins of each bit come from a fit of the deskew bench's delays at ss_hot, ss_cold and
* ff_cold, with one weight a bit and one term a pair of bits. Where a bit needs half a fin,
* one twin carries a fin more than the other.
* CODE 5 LOADS
Np1 s1 s0 vdd vdd pmos_slvt l=20n nfin=3
Nn1 s1 s0 vss vss nmos_lvt l=20n nfin=3 $ lvt, with slvt N devices too the range took 28% more load fins and pulses were lost
Cw_s1 s1 vss {0.15f*wire_scale}
Nc1_5 x1_5 s1 x1_5 vss nmos_slvt l=20n nfin=33
Nsw1_5 x1_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x1_5 x1_5 vss {0.15f*wire_scale}
* The bleed resistor gives the load node a DC path while its switch is off. Without it the
* operating point failed at ss_cold, where the switch leaks too little. It is open at 8 GHz.
Rb1_5 x1_5 vss {10meg*rscale}
Np2 s2 s1 vdd vdd pmos_slvt l=20n nfin=3
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=3
Cw_s2 s2 vss {0.15f*wire_scale}
Nc2_5 x2_5 s2 x2_5 vss nmos_slvt l=20n nfin=33
Nsw2_5 x2_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x2_5 x2_5 vss {0.15f*wire_scale}
Rb2_5 x2_5 vss {10meg*rscale}
Np3 s3 s2 vdd vdd pmos_slvt l=20n nfin=3
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=3
Cw_s3 s3 vss {0.15f*wire_scale}
Nc3_5 x3_5 s3 x3_5 vss nmos_slvt l=20n nfin=33
Nsw3_5 x3_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x3_5 x3_5 vss {0.15f*wire_scale}
Rb3_5 x3_5 vss {10meg*rscale}
* CODE 6 LOADS
* Code 6 sits between code 5 and the low bits, so both gain alike from its slower edges
* when it switches on. With code 5 ahead of the low bits the step from 95 to 96 was 5.8 ps.
Np4 s4 s3 vdd vdd pmos_slvt l=20n nfin=3
Nn4 s4 s3 vss vss nmos_lvt l=20n nfin=3
Cw_s4 s4 vss {0.15f*wire_scale}
Nc4_6 x4_6 s4 x4_6 vss nmos_slvt l=20n nfin=39 $ the heaviest node, 38 fins on two of the five pairs
Nsw4_6 x4_6 code6 vss vss nmos_lvt l=20n nfin=6 $ six fins on every large load, behind three the load node bounced by 0.1 V and held the edge back
Cw_x4_6 x4_6 vss {0.15f*wire_scale}
Rb4_6 x4_6 vss {10meg*rscale}
Np5 s5 s4 vdd vdd pmos_slvt l=20n nfin=3
Nn5 s5 s4 vss vss nmos_lvt l=20n nfin=3
Cw_s5 s5 vss {0.15f*wire_scale}
Nc5_6 x5_6 s5 x5_6 vss nmos_slvt l=20n nfin=39
Nsw5_6 x5_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x5_6 x5_6 vss {0.15f*wire_scale}
Rb5_6 x5_6 vss {10meg*rscale}
Np6 s6 s5 vdd vdd pmos_slvt l=20n nfin=3
Nn6 s6 s5 vss vss nmos_lvt l=20n nfin=3
Cw_s6 s6 vss {0.15f*wire_scale}
Nc6_6 x6_6 s6 x6_6 vss nmos_slvt l=20n nfin=39
Nsw6_6 x6_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x6_6 x6_6 vss {0.15f*wire_scale}
Rb6_6 x6_6 vss {10meg*rscale}
Np7 s7 s6 vdd vdd pmos_slvt l=20n nfin=3
Nn7 s7 s6 vss vss nmos_lvt l=20n nfin=3
Cw_s7 s7 vss {0.15f*wire_scale}
Nc7_6 x7_6 s7 x7_6 vss nmos_slvt l=20n nfin=38
Nsw7_6 x7_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x7_6 x7_6 vss {0.15f*wire_scale}
Rb7_6 x7_6 vss {10meg*rscale}
Np8 s8 s7 vdd vdd pmos_slvt l=20n nfin=3
Nn8 s8 s7 vss vss nmos_lvt l=20n nfin=3
Cw_s8 s8 vss {0.15f*wire_scale}
Nc8_6 x8_6 s8 x8_6 vss nmos_slvt l=20n nfin=38
Nsw8_6 x8_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x8_6 x8_6 vss {0.15f*wire_scale}
Rb8_6 x8_6 vss {10meg*rscale}
* CODE 4, 1 AND 0 LOADS
Np9 s9 s8 vdd vdd pmos_slvt l=20n nfin=3
Nn9 s9 s8 vss vss nmos_lvt l=20n nfin=3
Cw_s9 s9 vss {0.15f*wire_scale}
Nc9_4 x9_4 s9 x9_4 vss nmos_slvt l=20n nfin=24
Nsw9_4 x9_4 code4 vss vss nmos_lvt l=20n nfin=6
Cw_x9_4 x9_4 vss {0.15f*wire_scale}
Rb9_4 x9_4 vss {10meg*rscale}
Nc9_1 x9_1 s9 x9_1 vss nmos_slvt l=20n nfin=8
Nsw9_1 x9_1 code1 vss vss nmos_lvt l=20n nfin=2
Cw_x9_1 x9_1 vss {0.15f*wire_scale}
Rb9_1 x9_1 vss {10meg*rscale}
Np10 s10 s9 vdd vdd pmos_slvt l=20n nfin=3
Nn10 s10 s9 vss vss nmos_lvt l=20n nfin=3
Cw_s10 s10 vss {0.15f*wire_scale}
Nc10_4 x10_4 s10 x10_4 vss nmos_slvt l=20n nfin=25
Nsw10_4 x10_4 code4 vss vss nmos_lvt l=20n nfin=6
Cw_x10_4 x10_4 vss {0.15f*wire_scale}
Rb10_4 x10_4 vss {10meg*rscale}
Nc10_0 x10_0 s10 x10_0 vss nmos_slvt l=20n nfin=5
Nsw10_0 x10_0 code0 vss vss nmos_lvt l=20n nfin=2
Cw_x10_0 x10_0 vss {0.15f*wire_scale}
Rb10_0 x10_0 vss {10meg*rscale}
* CODE 3 LOADS
Np11 s11 s10 vdd vdd pmos_slvt l=20n nfin=3
Nn11 s11 s10 vss vss nmos_lvt l=20n nfin=3
Cw_s11 s11 vss {0.15f*wire_scale}
Nc11_3 x11_3 s11 x11_3 vss nmos_slvt l=20n nfin=26
Nsw11_3 x11_3 code3 vss vss nmos_lvt l=20n nfin=6
Cw_x11_3 x11_3 vss {0.15f*wire_scale}
Rb11_3 x11_3 vss {10meg*rscale}
* CODE 2 LOADS
Np12 s12 s11 vdd vdd pmos_slvt l=20n nfin=3
Nn12 s12 s11 vss vss nmos_lvt l=20n nfin=3
Cw_s12 s12 vss {0.15f*wire_scale}
Nc12_2 x12_2 s12 x12_2 vss nmos_slvt l=20n nfin=15
Nsw12_2 x12_2 code2 vss vss nmos_lvt l=20n nfin=4
Cw_x12_2 x12_2 vss {0.15f*wire_scale}
Rb12_2 x12_2 vss {10meg*rscale}
* No load between the halves, so the second half starts from a clean edge as the first does
Np13 s13 s12 vdd vdd pmos_slvt l=20n nfin=3
Nn13 s13 s12 vss vss nmos_lvt l=20n nfin=3
Cw_s13 s13 vss {0.15f*wire_scale}

* SECOND HALF, ONE NODE LATER
* CODE 5 LOADS
Np14 s14 s13 vdd vdd pmos_slvt l=20n nfin=3
Nn14 s14 s13 vss vss nmos_lvt l=20n nfin=3
Cw_s14 s14 vss {0.15f*wire_scale}
Nc14_5 x14_5 s14 x14_5 vss nmos_slvt l=20n nfin=33
Nsw14_5 x14_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x14_5 x14_5 vss {0.15f*wire_scale}
Rb14_5 x14_5 vss {10meg*rscale}
Np15 s15 s14 vdd vdd pmos_slvt l=20n nfin=3
Nn15 s15 s14 vss vss nmos_lvt l=20n nfin=3
Cw_s15 s15 vss {0.15f*wire_scale}
Nc15_5 x15_5 s15 x15_5 vss nmos_slvt l=20n nfin=33
Nsw15_5 x15_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x15_5 x15_5 vss {0.15f*wire_scale}
Rb15_5 x15_5 vss {10meg*rscale}
Np16 s16 s15 vdd vdd pmos_slvt l=20n nfin=3
Nn16 s16 s15 vss vss nmos_lvt l=20n nfin=3
Cw_s16 s16 vss {0.15f*wire_scale}
Nc16_5 x16_5 s16 x16_5 vss nmos_slvt l=20n nfin=33
Nsw16_5 x16_5 code5 vss vss nmos_lvt l=20n nfin=6
Cw_x16_5 x16_5 vss {0.15f*wire_scale}
Rb16_5 x16_5 vss {10meg*rscale}
* CODE 6 LOADS
Np17 s17 s16 vdd vdd pmos_slvt l=20n nfin=3
Nn17 s17 s16 vss vss nmos_lvt l=20n nfin=3
Cw_s17 s17 vss {0.15f*wire_scale}
Nc17_6 x17_6 s17 x17_6 vss nmos_slvt l=20n nfin=39
Nsw17_6 x17_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x17_6 x17_6 vss {0.15f*wire_scale}
Rb17_6 x17_6 vss {10meg*rscale}
Np18 s18 s17 vdd vdd pmos_slvt l=20n nfin=3
Nn18 s18 s17 vss vss nmos_lvt l=20n nfin=3
Cw_s18 s18 vss {0.15f*wire_scale}
Nc18_6 x18_6 s18 x18_6 vss nmos_slvt l=20n nfin=39
Nsw18_6 x18_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x18_6 x18_6 vss {0.15f*wire_scale}
Rb18_6 x18_6 vss {10meg*rscale}
Np19 s19 s18 vdd vdd pmos_slvt l=20n nfin=3
Nn19 s19 s18 vss vss nmos_lvt l=20n nfin=3
Cw_s19 s19 vss {0.15f*wire_scale}
Nc19_6 x19_6 s19 x19_6 vss nmos_slvt l=20n nfin=39
Nsw19_6 x19_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x19_6 x19_6 vss {0.15f*wire_scale}
Rb19_6 x19_6 vss {10meg*rscale}
Np20 s20 s19 vdd vdd pmos_slvt l=20n nfin=3
Nn20 s20 s19 vss vss nmos_lvt l=20n nfin=3
Cw_s20 s20 vss {0.15f*wire_scale}
Nc20_6 x20_6 s20 x20_6 vss nmos_slvt l=20n nfin=38
Nsw20_6 x20_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x20_6 x20_6 vss {0.15f*wire_scale}
Rb20_6 x20_6 vss {10meg*rscale}
Np21 s21 s20 vdd vdd pmos_slvt l=20n nfin=3
Nn21 s21 s20 vss vss nmos_lvt l=20n nfin=3
Cw_s21 s21 vss {0.15f*wire_scale}
Nc21_6 x21_6 s21 x21_6 vss nmos_slvt l=20n nfin=38
Nsw21_6 x21_6 code6 vss vss nmos_lvt l=20n nfin=6
Cw_x21_6 x21_6 vss {0.15f*wire_scale}
Rb21_6 x21_6 vss {10meg*rscale}
* CODE 4, 1 AND 0 LOADS
Np22 s22 s21 vdd vdd pmos_slvt l=20n nfin=3
Nn22 s22 s21 vss vss nmos_lvt l=20n nfin=3
Cw_s22 s22 vss {0.15f*wire_scale}
Nc22_4 x22_4 s22 x22_4 vss nmos_slvt l=20n nfin=24
Nsw22_4 x22_4 code4 vss vss nmos_lvt l=20n nfin=6
Cw_x22_4 x22_4 vss {0.15f*wire_scale}
Rb22_4 x22_4 vss {10meg*rscale}
Nc22_1 x22_1 s22 x22_1 vss nmos_slvt l=20n nfin=7
Nsw22_1 x22_1 code1 vss vss nmos_lvt l=20n nfin=2
Cw_x22_1 x22_1 vss {0.15f*wire_scale}
Rb22_1 x22_1 vss {10meg*rscale}
Np23 s23 s22 vdd vdd pmos_slvt l=20n nfin=3
Nn23 s23 s22 vss vss nmos_lvt l=20n nfin=3
Cw_s23 s23 vss {0.15f*wire_scale}
Nc23_4 x23_4 s23 x23_4 vss nmos_slvt l=20n nfin=25
Nsw23_4 x23_4 code4 vss vss nmos_lvt l=20n nfin=6
Cw_x23_4 x23_4 vss {0.15f*wire_scale}
Rb23_4 x23_4 vss {10meg*rscale}
Nc23_0 x23_0 s23 x23_0 vss nmos_slvt l=20n nfin=4
Nsw23_0 x23_0 code0 vss vss nmos_lvt l=20n nfin=2
Cw_x23_0 x23_0 vss {0.15f*wire_scale}
Rb23_0 x23_0 vss {10meg*rscale}
* CODE 3 LOADS
Np24 s24 s23 vdd vdd pmos_slvt l=20n nfin=3
Nn24 s24 s23 vss vss nmos_lvt l=20n nfin=3
Cw_s24 s24 vss {0.15f*wire_scale}
Nc24_3 x24_3 s24 x24_3 vss nmos_slvt l=20n nfin=25
Nsw24_3 x24_3 code3 vss vss nmos_lvt l=20n nfin=6
Cw_x24_3 x24_3 vss {0.15f*wire_scale}
Rb24_3 x24_3 vss {10meg*rscale}
* CODE 2 LOADS
Np25 s25 s24 vdd vdd pmos_slvt l=20n nfin=3
Nn25 s25 s24 vss vss nmos_lvt l=20n nfin=3
Cw_s25 s25 vss {0.15f*wire_scale}
Nc25_2 x25_2 s25 x25_2 vss nmos_slvt l=20n nfin=14
Nsw25_2 x25_2 code2 vss vss nmos_lvt l=20n nfin=4
Cw_x25_2 x25_2 vss {0.15f*wire_scale}
Rb25_2 x25_2 vss {10meg*rscale}
* No load on the node that drives the output stage, whose edges would otherwise depend on the code
Np26 s26 s25 vdd vdd pmos_slvt l=20n nfin=3
Nn26 s26 s25 vss vss nmos_lvt l=20n nfin=3
Cw_s26 s26 vss {0.15f*wire_scale}

* OUTPUT
Nout_p cko s26 vdd vdd pmos_slvt l=20n nfin=2 $ low threshold, the lvt P left cko rising 3.3 ps late at ss_hot
Nout_n cko s26 vss vss nmos_lvt l=20n nfin=2 $ two fins into slicer, divider and demux clocks, about 2 fF
Cw_cko cko vss {0.15f*wire_scale}
.ends clk_deskew
