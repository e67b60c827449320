* viepp lane, short route: 3.5 mm, four main and four assist segments, no termination

* ROUTE SETTINGS
.param route_fn15=0 route_fn14=1 route_fn13=0 route_fn12=1 route_fn11=0 route_fn10=1 route_fn9=0 route_fn8=1 route_fn7=1 route_fn6=1 route_fn5=1 route_fn4=1 route_fn3=1 route_fn2=1 route_fn1=1 route_fn0=1
.param route_ref_sel=0 route_term_en=0 route_vref=0.5

* CHANNEL, DATA LINE BETWEEN ITS TWO AGGRESSORS
Xdata_channel aggressor1_near tx_pad aggressor3_near aggressor1_far rx_pad aggressor3_far 0 channel_short

* CHANNEL, CLOCK PAIR ON LINES 2 AND 3 BESIDE AN AGGRESSOR
Xclock_channel clock_aggressor_near tx_ckp tx_ckn clock_aggressor_far rx_ckp rx_ckn 0 channel_short

* The aggressors end open like the victim, with only their pads
