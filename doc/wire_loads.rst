Doubled wire loads
==================

Both lanes run at tt, ss_hot and ss_cold with every wire load doubled (``wire_scale = 2``), each
trained from its own block benches at those loads, beside the same lanes at plain loads. Runs are
bounded by the lane bench's bits (schematic). This file is written by ``make wire-loads``
(``benches/wire_loads.py``) and every run replaces it.

Run
---

- Command: ``make wire-loads``
- Date: 2026-12-21 06:27 UTC
- Commit: 0904d12b8ff06a908ae1ca322dfdb50b9ba05766
- Cores: 5
- Runs that did not finish: 2 of 12

The runs came from these calls:

- ``signoff sim signoff/lane.toml lane_long lane_short --corner tt --at wire_scale=2 --at vdd=0.7 --at rscale=1 --at tx_vdd=0.7 --at tx_rscale=1 -j 2 --out build/wire_loads/doubled_tt``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_hot --at wire_scale=2 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/doubled_ss_hot``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_cold --at wire_scale=2 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/doubled_ss_cold``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner tt --at wire_scale=1 --at vdd=0.7 --at rscale=1 --at tx_vdd=0.7 --at tx_rscale=1 -j 2 --out build/wire_loads/plain_tt``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_hot --at wire_scale=1 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/plain_ss_hot``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_cold --at wire_scale=1 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/plain_ss_cold``

==========  =======  =======  =========================================================================================================================  =====================================================================================================
bench       corner   loads    folder                                                                                                                     result
==========  =======  =======  =========================================================================================================================  =====================================================================================================
lane_long   tt       plain    build/wire_loads/plain_tt/spec/lane_long/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_1.0                     finished
lane_long   ss_hot   plain    build/wire_loads/plain_ss_hot/spec/lane_long/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_1.0       finished
lane_long   ss_cold  plain    build/wire_loads/plain_ss_cold/spec/lane_long/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_1.0     finished
lane_short  tt       plain    build/wire_loads/plain_tt/spec/lane_short/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_1.0                    finished
lane_short  ss_hot   plain    build/wire_loads/plain_ss_hot/spec/lane_short/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_1.0      finished
lane_short  ss_cold  plain    build/wire_loads/plain_ss_cold/spec/lane_short/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_1.0    finished
lane_long   tt       doubled  build/wire_loads/doubled_tt/spec/lane_long/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_2.0                   finished
lane_long   ss_hot   doubled  build/wire_loads/doubled_ss_hot/spec/lane_long/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0     failed: lane_long: error: deskew delay is not monotonic: 345.00 ps at code 112, 343.62 ps at code 116
lane_long   ss_cold  doubled  build/wire_loads/doubled_ss_cold/spec/lane_long/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0   finished
lane_short  tt       doubled  build/wire_loads/doubled_tt/spec/lane_short/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_2.0                  finished
lane_short  ss_hot   doubled  build/wire_loads/doubled_ss_hot/spec/lane_short/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0    failed: lane_short: error: deskew code 127: 2 of 3 falling edges leave the line within the slot
lane_short  ss_cold  doubled  build/wire_loads/doubled_ss_cold/spec/lane_short/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0  finished
==========  =======  =======  =========================================================================================================================  =====================================================================================================

Results
-------

The change is the doubled-load figure less the plain-load figure. A run that did not finish
gives no figure.

=====  =======  ===============  ===========  =============  =======
route  corner   figure           plain loads  doubled loads  change
=====  =======  ===============  ===========  =============  =======
long   tt       eye height (mV)  162.3        159.5          -2.8
long   tt       eye width (UI)   0.797        0.812          +0.016
long   tt       energy (pJ/b)    0.2446       0.2568         +0.0122
long   tt       bit errors       0 of 128     0 of 128
long   ss_hot   eye height (mV)  120.3        no figure
long   ss_hot   eye width (UI)   0.859        no figure
long   ss_hot   energy (pJ/b)    0.1896       no figure
long   ss_hot   bit errors       0 of 128     no figure
long   ss_cold  eye height (mV)  137.6        127.8          -9.9
long   ss_cold  eye width (UI)   0.812        0.875          +0.062
long   ss_cold  energy (pJ/b)    0.1890       0.1982         +0.0092
long   ss_cold  bit errors       0 of 128     0 of 128
short  tt       eye height (mV)  454.7        450.4          -4.3
short  tt       eye width (UI)   0.844        0.859          +0.016
short  tt       energy (pJ/b)    0.1458       0.1578         +0.0120
short  tt       bit errors       0 of 128     0 of 128
short  ss_hot   eye height (mV)  308.7        no figure
short  ss_hot   eye width (UI)   0.828        no figure
short  ss_hot   energy (pJ/b)    0.1162       no figure
short  ss_hot   bit errors       0 of 128     no figure
short  ss_cold  eye height (mV)  347.4        340.1          -7.2
short  ss_cold  eye width (UI)   0.812        0.844          +0.031
short  ss_cold  energy (pJ/b)    0.1177       0.1212         +0.0035
short  ss_cold  bit errors       0 of 128     0 of 128
=====  =======  ===============  ===========  =============  =======
