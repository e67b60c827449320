* viepp lane bench, shared by both routes

* SUPPLIES, ONE A BLOCK GROUP
* The transmitting die runs from vdd_tx, which equals vdd unless the dies are split.
Vtx_ser vdd_ser 0 pwl(0 0 100p {vdd_tx})
Vtx_pre vdd_pre 0 pwl(0 0 100p {vdd_tx})
Vtx_drv vdd_drv 0 pwl(0 0 100p {vdd_tx})
Vck_ser vdd_cser 0 pwl(0 0 100p {vdd_tx})
Vck_pre vdd_cpre 0 pwl(0 0 100p {vdd_tx})
Vck_drv vdd_cdrv 0 pwl(0 0 100p {vdd_tx})
Vrx_fe vdd_fe 0 pwl(0 0 100p {vdd})
Vrx_slc vdd_slc 0 pwl(0 0 100p {vdd})
Vrx_dmx vdd_dmx 0 pwl(0 0 100p {vdd})
Vrx_dsk vdd_dsk 0 pwl(0 0 100p {vdd})
Vck_crx vdd_crx 0 pwl(0 0 100p {vdd})
Vck_cbuf vdd_cbuf 0 pwl(0 0 100p {vdd})

* Bench drivers and the sixteen dummy bits are not the lane's, so their supply is not counted
Vbench vdd_bench 0 pwl(0 0 100p {vdd_tx})
Vbench_rx vdd_bench_rx 0 pwl(0 0 100p {vdd})

* BENCH CLOCKS, 8 GHZ
* ck8 and ck8b pass one INVx2 kit cell each, so their sources are inverted. The kit's
* BUFx2, with its extracted parasitics, slows ngspice by orders of magnitude. The streams,
* the 4 and 2 GHz clocks and the reset come from stand-ins in the stimulus.
Vck8_src ck8_src 0 pulse({vdd_tx} 0 120p 10p 10p 52.5p 125p)
Vck8b_src ck8b_src 0 pulse({vdd_tx} 0 57.5p 10p 10p 52.5p 125p)
Xdrv_ck8 0 vdd_bench ck8_src ck8 INVx2_ASAP7_75t_SL
Xdrv_ck8b 0 vdd_bench ck8b_src ck8b INVx2_ASAP7_75t_SL

* STATIC SETTINGS
Vfn15 fn15 0 {route_fn15*vdd_tx}
Vfn14 fn14 0 {route_fn14*vdd_tx}
Vfn13 fn13 0 {route_fn13*vdd_tx}
Vfn12 fn12 0 {route_fn12*vdd_tx}
Vfn11 fn11 0 {route_fn11*vdd_tx}
Vfn10 fn10 0 {route_fn10*vdd_tx}
Vfn9 fn9 0 {route_fn9*vdd_tx}
Vfn8 fn8 0 {route_fn8*vdd_tx}
Vfn7 fn7 0 {route_fn7*vdd_tx}
Vfn6 fn6 0 {route_fn6*vdd_tx}
Vfn5 fn5 0 {route_fn5*vdd_tx}
Vfn4 fn4 0 {route_fn4*vdd_tx}
Vfn3 fn3 0 {route_fn3*vdd_tx}
Vfn2 fn2 0 {route_fn2*vdd_tx}
Vfn1 fn1 0 {route_fn1*vdd_tx}
Vfn0 fn0 0 {route_fn0*vdd_tx}
Vcfn15 cfn15 0 {0*vdd_tx}
Vcfn14 cfn14 0 {1*vdd_tx}
Vcfn13 cfn13 0 {0*vdd_tx}
Vcfn12 cfn12 0 {1*vdd_tx}
Vcfn11 cfn11 0 {0*vdd_tx}
Vcfn10 cfn10 0 {1*vdd_tx}
Vcfn9 cfn9 0 {0*vdd_tx}
Vcfn8 cfn8 0 {1*vdd_tx}
Vcfn7 cfn7 0 {0*vdd_tx}
Vcfn6 cfn6 0 {1*vdd_tx}
Vcfn5 cfn5 0 {0*vdd_tx}
Vcfn4 cfn4 0 {1*vdd_tx}
Vcfn3 cfn3 0 {0*vdd_tx}
Vcfn2 cfn2 0 {1*vdd_tx}
Vcfn1 cfn1 0 {0*vdd_tx}
Vcfn0 cfn0 0 {1*vdd_tx}

* TRAINED CODES, FROM THE LOGIC ON THE MODEL OF THIS CORNER
Vcode6 code6 0 {trained_code6*vdd}
Vcode5 code5 0 {trained_code5*vdd}
Vcode4 code4 0 {trained_code4*vdd}
Vcode3 code3 0 {trained_code3*vdd}
Vcode2 code2 0 {trained_code2*vdd}
Vcode1 code1 0 {trained_code1*vdd}
Vcode0 code0 0 {trained_code0*vdd}
Vte4 te4 0 {trained_te4*vdd}
Vte3 te3 0 {trained_te3*vdd}
Vte2 te2 0 {trained_te2*vdd}
Vte1 te1 0 {trained_te1*vdd}
Vte0 te0 0 {trained_te0*vdd}
Vto4 to4 0 {trained_to4*vdd}
Vto3 to3 0 {trained_to3*vdd}
Vto2 to2 0 {trained_to2*vdd}
Vto1 to1 0 {trained_to1*vdd}
Vto0 to0 0 {trained_to0*vdd}
Vvt4 vt4 0 {trained_vt4*vdd}
Vvt3 vt3 0 {trained_vt3*vdd}
Vvt2 vt2 0 {trained_vt2*vdd}
Vvt1 vt1 0 {trained_vt1*vdd}
Vvt0 vt0 0 {trained_vt0*vdd}
Vcal_en cal_en 0 0
Vref_sel ref_sel 0 {route_ref_sel*vdd}
Vterm_en term_en 0 {route_term_en*vdd}

* THE LANE
Xlane s0 s1 s2 s3 s4 s5 s6 s7 ck8 ck8b ck4 ck4b ck2 ck2b
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ cfn15 cfn14 cfn13 cfn12 cfn11 cfn10 cfn9 cfn8 cfn7 cfn6 cfn5 cfn4 cfn3 cfn2 cfn1 cfn0
+ tx_pad tx_ckp tx_ckn rx_pad rx_ckp rx_ckn
+ code6 code5 code4 code3 code2 code1 code0 te4 te3 te2 te1 te0 to4 to3 to2 to1 to0 vt4 vt3 vt2 vt1 vt0
+ cal_en ref_sel term_en rst q0 q1 q2 q3 q4 q5 q6 q7 ck2o ck ckb
+ vdd_ser vdd_pre vdd_drv vdd_cser vdd_cpre vdd_cdrv
+ vdd_fe vdd_slc vdd_dmx vdd_dsk vdd_crx vdd_cbuf 0 lane

* BUMP AND ESD, 150 FF AT EACH END OF EVERY LINE
Cpad_tx tx_pad 0 150f
Cpad_rx rx_pad 0 150f
Cpad_tx_ckp tx_ckp 0 150f
Cpad_tx_ckn tx_ckn 0 150f
Cpad_rx_ckp rx_ckp 0 150f
Cpad_rx_ckn rx_ckn 0 150f
Cpad_aggressor1_near aggressor1_near 0 150f
Cpad_aggressor1_far aggressor1_far 0 150f
Cpad_aggressor3_near aggressor3_near 0 150f
Cpad_aggressor3_far aggressor3_far 0 150f
Cpad_clock_aggressor_near clock_aggressor_near 0 150f
Cpad_clock_aggressor_far clock_aggressor_far 0 150f

* AGGRESSORS, 50 OHM SOURCES
Raggressor1 aggressor1_source aggressor1_near 50
Raggressor3 aggressor3_source aggressor3_near 50
Rclock_aggressor clock_aggressor_source clock_aggressor_near 50

* SIXTEEN DUMMY BITS ON EACH CLOCK PHASE
* The other bits' clk_deskew inputs, each a one-fin inverter loaded by 0.5 fF, hang on the
* spine taps inside rx_clock, which the lane's ports do not carry, so they reach the taps by
* their flattened names. Eight with m=8 at tap 8 and eight at tap 9 match sixteen separate
* ones at taps 1 to 16 in the mean tap, and moved the far-tap delay by 0.01 ps at tt and ss_hot.
Nload_ck8_p load_ck8 xlane.xrx_clock.ck_tap8 vdd_bench_rx vdd_bench_rx pmos_lvt l=20n nfin=1 m=8
Nload_ck8_n load_ck8 xlane.xrx_clock.ck_tap8 0 0 nmos_lvt l=20n nfin=1 m=8
Cload_ck8 load_ck8 0 4f
Nload_ck9_p load_ck9 xlane.xrx_clock.ck_tap9 vdd_bench_rx vdd_bench_rx pmos_lvt l=20n nfin=1 m=8
Nload_ck9_n load_ck9 xlane.xrx_clock.ck_tap9 0 0 nmos_lvt l=20n nfin=1 m=8
Cload_ck9 load_ck9 0 4f
Nload_ckb8_p load_ckb8 xlane.xrx_clock.ckb_tap8 vdd_bench_rx vdd_bench_rx pmos_lvt l=20n nfin=1 m=8
Nload_ckb8_n load_ckb8 xlane.xrx_clock.ckb_tap8 0 0 nmos_lvt l=20n nfin=1 m=8
Cload_ckb8 load_ckb8 0 4f
Nload_ckb9_p load_ckb9 xlane.xrx_clock.ckb_tap9 vdd_bench_rx vdd_bench_rx pmos_lvt l=20n nfin=1 m=8
Nload_ckb9_n load_ckb9 xlane.xrx_clock.ckb_tap9 0 0 nmos_lvt l=20n nfin=1 m=8
Cload_ckb9 load_ckb9 0 4f

* SIXTEEN DUMMY REFERENCE FILTERS ON THE CLOCK PADS
* The other bits' rx_reference filters are lumped into one at a sixteenth of the resistance and
* sixteen times the capacitance. Their trim ladders are left out, because they add only a few
* microamps of common-mode current through 3k.
Rothers_ckp rx_ckp others_vref {50k/16*rscale}
Rothers_ckn rx_ckn others_vref {50k/16*rscale}
Cothers others_vref 0 {32p*cscale}

* SLOW BIAS NODES START AT THEIR OPERATING VALUES
* The run starts from zero (uic), and the receiver's coupling nodes behind 100k would take
* several nanoseconds to settle. The lumped filters start at the pads' average from the clock
* bench, and the reference and slicers at their own operating point (start.sp).
.ic v(others_vref)={start_clock_average}
.ic v(xlane.xrx_clock.xreceiver.ap)={0.5*vdd} v(xlane.xrx_clock.xreceiver.an)={0.5*vdd}
.ic v(xlane.xrx_clock.xreceiver.bp)={0.5*vdd} v(xlane.xrx_clock.xreceiver.bn)={0.5*vdd}
