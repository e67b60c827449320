.subckt tx_driver d dp fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 pad vdd_pre vdd_drv vss

* PREDRIVER
Xpredriver d dp fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 pu7 pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 vdd_pre vss tx_predriver

* SEGMENTS
Xsegment7 pu7 pd7 pad vdd_drv vss tx_driver_segment
Xsegment6 pu6 pd6 pad vdd_drv vss tx_driver_segment
Xsegment5 pu5 pd5 pad vdd_drv vss tx_driver_segment
Xsegment4 pu4 pd4 pad vdd_drv vss tx_driver_segment
Xsegment3 pu3 pd3 pad vdd_drv vss tx_driver_segment
Xsegment2 pu2 pd2 pad vdd_drv vss tx_driver_segment
Xsegment1 pu1 pd1 pad vdd_drv vss tx_driver_segment
Xsegment0 pu0 pd0 pad vdd_drv vss tx_driver_segment
.ends tx_driver
