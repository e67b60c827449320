.subckt lane s0 s1 s2 s3 s4 s5 s6 s7 ck8 ck8b ck4 ck4b ck2 ck2b
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ cfn15 cfn14 cfn13 cfn12 cfn11 cfn10 cfn9 cfn8 cfn7 cfn6 cfn5 cfn4 cfn3 cfn2 cfn1 cfn0
+ tx_pad tx_ckp tx_ckn rx_pad rx_ckp rx_ckn
+ code6 code5 code4 code3 code2 code1 code0 te4 te3 te2 te1 te0 to4 to3 to2 to1 to0 vt4 vt3 vt2 vt1 vt0
+ cal_en ref_sel term_en rst q0 q1 q2 q3 q4 q5 q6 q7 ck2o ck ckb
+ vdd_ser vdd_pre vdd_drv vdd_cser vdd_cpre vdd_cdrv
+ vdd_fe vdd_slc vdd_dmx vdd_dsk vdd_crx vdd_cbuf vss

* TRANSMITTING DIE
Xtx s0 s1 s2 s3 s4 s5 s6 s7 ck8 ck8b ck4 ck4b ck2 ck2b
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ tx_pad vdd_ser vdd_pre vdd_drv vss tx_bit
Xtx_clock ck8 ck8b
+ cfn15 cfn14 cfn13 cfn12 cfn11 cfn10 cfn9 cfn8 cfn7 cfn6 cfn5 cfn4 cfn3 cfn2 cfn1 cfn0
+ tx_ckp tx_ckn vdd_cser vdd_cpre vdd_cdrv vss tx_clock

* RECEIVING DIE
Xterm_ckp rx_ckp term_en vdd_crx vss rx_termination
Xterm_ckn rx_ckn term_en vdd_crx vss rx_termination
Xrx_clock rx_ckp rx_ckn ck ckb vdd_crx vdd_cbuf vss rx_clock
Xrx rx_pad rx_ckp rx_ckn ck ckb code6 code5 code4 code3 code2 code1 code0 te4 te3 te2 te1 te0
+ to4 to3 to2 to1 to0 vt4 vt3 vt2 vt1 vt0 cal_en ref_sel term_en rst q0 q1 q2 q3 q4 q5 q6 q7 ck2o
+ vdd_fe vdd_slc vdd_dmx vdd_dsk vss rx_bit

.ends lane
