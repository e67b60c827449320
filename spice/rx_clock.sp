.subckt rx_clock inp inn ck ckb vdd_crx vdd_cbuf vss

* RECEIVER
Xreceiver inp inn ckr ckbr vdd_crx vss clk_receiver

* DISTRIBUTION
Xbuffer_ck ckr ck_tap0 vdd_cbuf vss clk_buffer
Xbuffer_ckb ckbr ckb_tap0 vdd_cbuf vss clk_buffer

* SPINES
* Estimated, not extracted: each phase runs about 0.8 mm past the 17 bits, taken as 150 fF
* and 80 ohm, one RC section a bit. The buffers drive the near end, the lane's own bit sits
* at the far tap (ck, ckb), and taps 1 to 16 feed the other bits' deskew inputs.
Cw_ck_tap0 ck_tap0 vss {0.15f*wire_scale}
Cw_ckb_tap0 ckb_tap0 vss {0.15f*wire_scale}
Rs_ck1 ck_tap0 ck_tap1 {80/17*rscale}
Cw_ck_tap1 ck_tap1 vss {150f/17*wire_scale}
Rs_ck2 ck_tap1 ck_tap2 {80/17*rscale}
Cw_ck_tap2 ck_tap2 vss {150f/17*wire_scale}
Rs_ck3 ck_tap2 ck_tap3 {80/17*rscale}
Cw_ck_tap3 ck_tap3 vss {150f/17*wire_scale}
Rs_ck4 ck_tap3 ck_tap4 {80/17*rscale}
Cw_ck_tap4 ck_tap4 vss {150f/17*wire_scale}
Rs_ck5 ck_tap4 ck_tap5 {80/17*rscale}
Cw_ck_tap5 ck_tap5 vss {150f/17*wire_scale}
Rs_ck6 ck_tap5 ck_tap6 {80/17*rscale}
Cw_ck_tap6 ck_tap6 vss {150f/17*wire_scale}
Rs_ck7 ck_tap6 ck_tap7 {80/17*rscale}
Cw_ck_tap7 ck_tap7 vss {150f/17*wire_scale}
Rs_ck8 ck_tap7 ck_tap8 {80/17*rscale}
Cw_ck_tap8 ck_tap8 vss {150f/17*wire_scale}
Rs_ck9 ck_tap8 ck_tap9 {80/17*rscale}
Cw_ck_tap9 ck_tap9 vss {150f/17*wire_scale}
Rs_ck10 ck_tap9 ck_tap10 {80/17*rscale}
Cw_ck_tap10 ck_tap10 vss {150f/17*wire_scale}
Rs_ck11 ck_tap10 ck_tap11 {80/17*rscale}
Cw_ck_tap11 ck_tap11 vss {150f/17*wire_scale}
Rs_ck12 ck_tap11 ck_tap12 {80/17*rscale}
Cw_ck_tap12 ck_tap12 vss {150f/17*wire_scale}
Rs_ck13 ck_tap12 ck_tap13 {80/17*rscale}
Cw_ck_tap13 ck_tap13 vss {150f/17*wire_scale}
Rs_ck14 ck_tap13 ck_tap14 {80/17*rscale}
Cw_ck_tap14 ck_tap14 vss {150f/17*wire_scale}
Rs_ck15 ck_tap14 ck_tap15 {80/17*rscale}
Cw_ck_tap15 ck_tap15 vss {150f/17*wire_scale}
Rs_ck16 ck_tap15 ck_tap16 {80/17*rscale}
Cw_ck_tap16 ck_tap16 vss {150f/17*wire_scale}
Rs_ck17 ck_tap16 ck {80/17*rscale}
Cw_ck_tap17 ck vss {150f/17*wire_scale}
Rs_ckb1 ckb_tap0 ckb_tap1 {80/17*rscale}
Cw_ckb_tap1 ckb_tap1 vss {150f/17*wire_scale}
Rs_ckb2 ckb_tap1 ckb_tap2 {80/17*rscale}
Cw_ckb_tap2 ckb_tap2 vss {150f/17*wire_scale}
Rs_ckb3 ckb_tap2 ckb_tap3 {80/17*rscale}
Cw_ckb_tap3 ckb_tap3 vss {150f/17*wire_scale}
Rs_ckb4 ckb_tap3 ckb_tap4 {80/17*rscale}
Cw_ckb_tap4 ckb_tap4 vss {150f/17*wire_scale}
Rs_ckb5 ckb_tap4 ckb_tap5 {80/17*rscale}
Cw_ckb_tap5 ckb_tap5 vss {150f/17*wire_scale}
Rs_ckb6 ckb_tap5 ckb_tap6 {80/17*rscale}
Cw_ckb_tap6 ckb_tap6 vss {150f/17*wire_scale}
Rs_ckb7 ckb_tap6 ckb_tap7 {80/17*rscale}
Cw_ckb_tap7 ckb_tap7 vss {150f/17*wire_scale}
Rs_ckb8 ckb_tap7 ckb_tap8 {80/17*rscale}
Cw_ckb_tap8 ckb_tap8 vss {150f/17*wire_scale}
Rs_ckb9 ckb_tap8 ckb_tap9 {80/17*rscale}
Cw_ckb_tap9 ckb_tap9 vss {150f/17*wire_scale}
Rs_ckb10 ckb_tap9 ckb_tap10 {80/17*rscale}
Cw_ckb_tap10 ckb_tap10 vss {150f/17*wire_scale}
Rs_ckb11 ckb_tap10 ckb_tap11 {80/17*rscale}
Cw_ckb_tap11 ckb_tap11 vss {150f/17*wire_scale}
Rs_ckb12 ckb_tap11 ckb_tap12 {80/17*rscale}
Cw_ckb_tap12 ckb_tap12 vss {150f/17*wire_scale}
Rs_ckb13 ckb_tap12 ckb_tap13 {80/17*rscale}
Cw_ckb_tap13 ckb_tap13 vss {150f/17*wire_scale}
Rs_ckb14 ckb_tap13 ckb_tap14 {80/17*rscale}
Cw_ckb_tap14 ckb_tap14 vss {150f/17*wire_scale}
Rs_ckb15 ckb_tap14 ckb_tap15 {80/17*rscale}
Cw_ckb_tap15 ckb_tap15 vss {150f/17*wire_scale}
Rs_ckb16 ckb_tap15 ckb_tap16 {80/17*rscale}
Cw_ckb_tap16 ckb_tap16 vss {150f/17*wire_scale}
Rs_ckb17 ckb_tap16 ckb {80/17*rscale}
Cw_ckb_tap17 ckb vss {150f/17*wire_scale}
.ends rx_clock
