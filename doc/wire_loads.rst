Doubled wire loads
==================

Both lanes run at tt, ss_hot and ss_cold with every wire load doubled (``wire_scale = 2``), each
trained from its own block benches at those loads, beside the same lanes at plain loads. Runs are
bounded by the lane bench's bits (schematic). This file is written by ``make wire-loads``
(``benches/wire_loads.py``) and every run replaces it.

Run
---

- Command: ``make wire-loads PLAIN=build/signoff/lane``
- Date: 2026-12-21 16:57 UTC
- Commit: a2a6209e9046ec4f761260654f8dc3737e95162d with uncommitted changes
- Cores: 6
- Runs that did not finish: 0 of 12

The runs came from these calls:

- ``signoff sim signoff/lane.toml lane_long lane_short --corner tt --at wire_scale=2 --at vdd=0.7 --at rscale=1 --at tx_vdd=0.7 --at tx_rscale=1 -j 2 --out build/wire_loads/doubled_tt``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_hot --at wire_scale=2 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/doubled_ss_hot``
- ``signoff sim signoff/lane.toml lane_long lane_short --corner ss_cold --at wire_scale=2 --at vdd=0.665 --at rscale=1.15 --at tx_vdd=0.665 --at tx_rscale=1.15 -j 2 --out build/wire_loads/doubled_ss_cold``
- the plain-load runs of the whole sign-off run in ``build/signoff/lane``

==========  =======  =======  =========================================================================================================================  ========
bench       corner   loads    folder                                                                                                                     result
==========  =======  =======  =========================================================================================================================  ========
lane_long   tt       plain    build/signoff/lane/spec/lane_long/tt                                                                                       finished
lane_long   ss_hot   plain    build/signoff/lane/spec/lane_long/ss_hot                                                                                   finished
lane_long   ss_cold  plain    build/signoff/lane/spec/lane_long/ss_cold                                                                                  finished
lane_short  tt       plain    build/signoff/lane/spec/lane_short/tt                                                                                      finished
lane_short  ss_hot   plain    build/signoff/lane/spec/lane_short/ss_hot                                                                                  finished
lane_short  ss_cold  plain    build/signoff/lane/spec/lane_short/ss_cold                                                                                 finished
lane_long   tt       doubled  build/wire_loads/doubled_tt/spec/lane_long/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_2.0                   finished
lane_long   ss_hot   doubled  build/wire_loads/doubled_ss_hot/spec/lane_long/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0     finished
lane_long   ss_cold  doubled  build/wire_loads/doubled_ss_cold/spec/lane_long/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0   finished
lane_short  tt       doubled  build/wire_loads/doubled_tt/spec/lane_short/tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_2.0                  finished
lane_short  ss_hot   doubled  build/wire_loads/doubled_ss_hot/spec/lane_short/ss_hot_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0    finished
lane_short  ss_cold  doubled  build/wire_loads/doubled_ss_cold/spec/lane_short/ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0  finished
==========  =======  =======  =========================================================================================================================  ========

Results
-------

The change is the doubled-load figure less the plain-load figure. A run that did not finish
gives no figure.

=====  =======  ===============  ===========  =============  =======
route  corner   figure           plain loads  doubled loads  change
=====  =======  ===============  ===========  =============  =======
long   tt       eye height (mV)  162.2        159.5          -2.7
long   tt       eye width (UI)   0.797        0.812          +0.016
long   tt       energy (pJ/b)    0.2455       0.2583         +0.0128
long   tt       bit errors       0 of 128     0 of 128
long   ss_hot   eye height (mV)  120.3        105.0          -15.4
long   ss_hot   eye width (UI)   0.875        0.906          +0.031
long   ss_hot   energy (pJ/b)    0.1908       0.2001         +0.0093
long   ss_hot   bit errors       0 of 128     0 of 128
long   ss_cold  eye height (mV)  137.7        127.8          -9.9
long   ss_cold  eye width (UI)   0.812        0.875          +0.062
long   ss_cold  energy (pJ/b)    0.1952       0.2047         +0.0095
long   ss_cold  bit errors       0 of 128     0 of 128
short  tt       eye height (mV)  455.1        450.2          -4.9
short  tt       eye width (UI)   0.844        0.859          +0.016
short  tt       energy (pJ/b)    0.1471       0.1592         +0.0121
short  tt       bit errors       0 of 128     0 of 128
short  ss_hot   eye height (mV)  308.6        297.9          -10.8
short  ss_hot   eye width (UI)   0.828        0.797          -0.031
short  ss_hot   energy (pJ/b)    0.1175       0.1262         +0.0087
short  ss_hot   bit errors       0 of 128     0 of 128
short  ss_cold  eye height (mV)  347.1        340.6          -6.5
short  ss_cold  eye width (UI)   0.812        0.844          +0.031
short  ss_cold  energy (pJ/b)    0.1139       0.1230         +0.0091
short  ss_cold  bit errors       0 of 128     0 of 128
=====  =======  ===============  ===========  =============  =======
