.subckt tx_clock ck8 ck8b
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ padp padn vdd_ser vdd_pre vdd_drv vss

* CLOCK BUFFERS
Xbuf_ck8 ck8 k8 vdd_ser vss tx_clock_buffer
Xbuf_ck8b ck8b k8b vdd_ser vss tx_clock_buffer

* REPLICA MUXES
Xmux_p vdd_ser vss k8 k8b clock_p vdd_ser vss tx_mux2_half_rate
Xmux_n vss vdd_ser k8 k8b clock_n vdd_ser vss tx_mux2_half_rate

* DRIVERS
* The previous-bit inputs are tied low. Every segment runs as main for the clock, so dp
* is unused, and leaving it off the mux output keeps the same load as the data mux.
Xdriver_p clock_p vss fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ padp vdd_pre vdd_drv vss tx_driver
Xdriver_n clock_n vss fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ padn vdd_pre vdd_drv vss tx_driver

.ends tx_clock
