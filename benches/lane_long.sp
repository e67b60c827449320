* viepp lane, long route: 11 mm, seven main and one post segment, 50 ohm termination

* ROUTE SETTINGS
.param route_fn15=0 route_fn14=1 route_fn13=0 route_fn12=1 route_fn11=0 route_fn10=1 route_fn9=0 route_fn8=1 route_fn7=0 route_fn6=1 route_fn5=0 route_fn4=1 route_fn3=0 route_fn2=1 route_fn1=1 route_fn0=0
.param route_ref_sel=1 route_term_en=1 route_vref=0.225

* CHANNEL, DATA LINE BETWEEN ITS TWO AGGRESSORS
Xdata_channel aggressor1_near tx_pad aggressor3_near aggressor1_far rx_pad aggressor3_far 0 channel_long

* CHANNEL, CLOCK PAIR ON LINES 2 AND 3 BESIDE AN AGGRESSOR
Xclock_channel clock_aggressor_near tx_ckp tx_ckn clock_aggressor_far rx_ckp rx_ckn 0 channel_long

* AGGRESSORS END LIKE THE VICTIM
Raggressor1_far aggressor1_far 0 50
Raggressor3_far aggressor3_far 0 50
Rclock_aggressor_far clock_aggressor_far 0 50
