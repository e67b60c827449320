.subckt tx_bit s0 s1 s2 s3 s4 s5 s6 s7 ck8 ck8b ck4 ck4b ck2 ck2b
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pad vdd_ser vdd_pre vdd_drv vss

* TIMING
* Phases are set at the bench sources, and every clock passes one kit cell and one
* tx_clock_buffer, so they hold at the muxes.
*   ck8 rising edge       t8 + n 125 ps
*   ck4 rising edge       t8 + 74 ps + n 250 ps
*   ck2 rising edge       t8 + 179 ps + n 500 ps
*   ck8b, ck4b, ck2b      complements of ck8, ck4, ck2
*   s0..s7 change         together, at the ck2 falling edge
*   s0..s7 sampled        at the ck2 rising edge
*   serial order          s0 first, then s1 to s7, one every 62.5 ps
*   s0 at the pad         258 ps after its sampling ck2 edge, 508 ps after its change (tt, long route)
*   pad edges             61.8 ps after the launching ck8 edge at its source (tt, long route)
*   d and dp              dp is d one UI later, both change on ck8 edges

* CLOCK BUFFERS
Xbuf_ck8 ck8 k8 vdd_ser vss tx_clock_buffer
Xbuf_ck8b ck8b k8b vdd_ser vss tx_clock_buffer
Xbuf_ck4 ck4 k4 vdd_ser vss tx_clock_buffer
Xbuf_ck4b ck4b k4b vdd_ser vss tx_clock_buffer
Xbuf_ck2 ck2 k2 vdd_ser vss tx_clock_buffer
Xbuf_ck2b ck2b k2b vdd_ser vss tx_clock_buffer

* EVEN TREE
Xmux_s0s4 s0 s4 k2 k2b even_a vdd_ser vss tx_mux2
Xmux_s2s6 s2 s6 k2 k2b even_b vdd_ser vss tx_mux2
Xmux_even even_a even_b k4 k4b even vdd_ser vss tx_mux2

* ODD TREE
Xmux_s1s5 s1 s5 k2 k2b odd_a vdd_ser vss tx_mux2
Xmux_s3s7 s3 s7 k2 k2b odd_b vdd_ser vss tx_mux2
Xmux_odd odd_a odd_b k4 k4b odd vdd_ser vss tx_mux2

* FINAL MUXES
Xmux_d even odd k8 k8b d vdd_ser vss tx_mux2_half_rate
Xmux_dp even odd k8b k8 dp vdd_ser vss tx_mux2_half_rate

* DRIVER
Xdriver d dp fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ pad vdd_pre vdd_drv vss tx_driver

.ends tx_bit
