.subckt rx_clock inp inn ck ckb vdd_crx vdd_cbuf vss

* RECEIVER
Xreceiver inp inn ckr ckbr vdd_crx vss clk_receiver

* DISTRIBUTION
Xbuffer_ck ckr ck vdd_cbuf vss clk_buffer
Xbuffer_ckb ckbr ckb vdd_cbuf vss clk_buffer
.ends rx_clock
