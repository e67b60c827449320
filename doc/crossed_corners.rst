Crossed corners
===============

The locked corners pair slow transistors with slow passives and low supply, and fast
transistors with fast passives and high supply. The specification's ranges also allow the
crossings, and ``make crossed-corners`` runs every block bench, the model bench and both
lanes once at six of them. They are named corners of a copy of ``signoff/lane.toml`` under
``build/crossed``, so CI never runs them, and signoff holds every row to its own limit.
A row that ``signoff/lane.toml`` names at tt only (the split-die cases, the long tap's
reference and the clock-path budget) still runs at the crossing given to ``signoff sim``,
so the split-die cases run there too. Every lane run compares 128 bits of PRBS7 (schematic).

==================  =======  =======  =====  ======  ======
crossing            process  supply   temp   rscale  cscale
==================  =======  =======  =====  ======  ======
ff_hot_low          ff       0.665 V  105 C  0.85    0.90
ff_hot_low_slow_rc  ff       0.665 V  105 C  1.15    1.10
ss_hot_fast_rc      ss       0.665 V  105 C  0.85    0.90
ss_cold_fast_rc     ss       0.665 V  0 C    0.85    0.90
ff_cold_slow_rc     ff       0.735 V  0 C    1.15    1.10
ss_cold_high        ss       0.735 V  0 C    1.15    1.10
==================  =======  =======  =====  ======  ======

The crossings are listed in ``benches/crossed_corners.toml``. A crossing costs about 26 CPU
minutes, most of it in the two lanes, ``trim_settle`` and ``deskew``. The split-die cases
set the receiving die's supply and resistors through ``vdd`` and ``rscale`` and the
transmitting die's through ``tx_vdd`` and ``tx_rscale``, so at a crossing they keep its
process and temperature and take their own supplies and resistors.

First run
---------

- Command: ``make crossed-corners JOBS=8``
- Date: 2026-12-22
- Commit: 5a9db0d, with the target and ``benches/crossed_corners.toml`` uncommitted (the
  tree of c97dd47)
- Time: 23 min 18 s on 8 cores, 155 CPU minutes (user time)

Five cases failed that meet their rows at the locked corners. Each is a design failure
with a note in the design notes.

==========================================  ==================  ====================  ===================================================
row or case                                 crossing            figure                cause and note (design notes)
==========================================  ==================  ====================  ===================================================
short route, split case with far die slow   ff_hot_low and      did not run           KLU with source stepping failed the steady-levels
                                            ff_hot_low_slow_rc                        deck (Lane benches and cost, Steady levels at
                                                                                      ff and 105 C)
review_s1_short_slow_far_reference          ss_cold_high,       +8.33 mV, +5.83 mV    Icarus read the vertical scan's window flag as z
                                            ss_cold_fast_rc     (limit 5)             (Logic, Scan windows of 256 decisions in Icarus)
review_s2_reference                         ss_hot_fast_rc      +3.96 mV (limit 3)    the same
review_v8_trim_current                      ss_hot_fast_rc      103.0 nA (limit 100)  trim DAC sinks out of saturation at code 0 (Slicer)
review_r1_hold                              ff_cold_slow_rc     1 (limit 0)           a slow even decision missed the demux's capture
                                                                                      (Slicer, Late even decision at ff with slow
                                                                                      passives)
==========================================  ==================  ====================  ===================================================

The rows that are open at the locked corners missed at every crossing as well:
``timing_margin_long`` (0.130 to 0.182 UI against 0.2) and ``review_w6_deskew_inl`` (2.47 to
3.27 mean steps against 0.5). ``review_v4_skew_mismatch`` gives no value away from tt,
because ``clock_skew`` runs its 30 seeds only there. ``review_v3_clock_excess`` read 156 to
187 ps at the ss crossings against 152 ps, a budget that holds at tt only.

Run after the mends
-------------------

After the four mends every bench and both lanes ran again at the six crossings, in two
calls of the same target on 8 cores. The block benches' cells and decks are the same in
both commits, which differ in the logic, the ``trim_settle`` top and the documents.

- Block benches: ``make crossed-corners CROSSED_BENCHES="tx_pulse deskew clock_skew
  slicer_latch divider_phase slicer_offset slicer_decision" CROSSED_RUNS=build/crossed_blocks
  JOBS=4`` on f5421ef, 2026-12-22, 12 min 46 s
- ``trim_settle``, the model bench and both lanes: ``make crossed-corners
  CROSSED_BENCHES="trim_settle model lane_long lane_short" CROSSED_RUNS=build/crossed_lanes
  JOBS=7`` on d73e523, 2026-12-22, 30 min 38 s, beside other runs

Every lane case, the split-die cases included, carried its 128 bits without an error at
every crossing. The table gives the rows' figures (schematic). A figure in brackets misses
its limit.

==================================  ==========  ==========  ==========  ==========  ==========  ==========
row (limit)                         ff_hot_low  ff_hot_low  ss_hot      ss_cold     ff_cold     ss_cold
                                                slow_rc     fast_rc     fast_rc     slow_rc     high
==================================  ==========  ==========  ==========  ==========  ==========  ==========
long eye height, mV (60)            154.2       151.7       128.4       143.9       174.9       161.4
short eye width, UI (0.6)           0.875       0.828       0.875       0.891       0.813       0.828
energy long, pJ/b (0.6)             0.2505      0.2224      0.2071      0.2141      0.2713      0.2430
energy short, pJ/b (0.3)            0.1495      0.1395      0.1210      0.1231      0.1670      0.1466
long timing margin, UI (0.2)        (0.144)     (0.156)     (0.131)     (0.183)     (0.141)     (0.172)
model sampling long/short, ps (4)   0.97/0.07   0.79/0.16   1.93/2.12   1.61/1.51   0.85/0.10   1.45/1.68
S2 long reference, mV (3)           -1.40       +1.29       -0.06       -2.85       +0.12       -2.01
S1 long slow far, mV (5)            -1.65       -0.46       +2.16       -2.07       +0.04       -1.95
S1 long fast far, mV (5)            +1.41       +0.69       -3.66       -1.50       -1.04       -2.29
S1 short slow far, mV (5)           -0.20       -2.01       -0.73       +1.42       (-5.23)     +1.82
S1 short fast far, mV (5)           (-5.36)     -4.98       +3.74       +2.05       (-5.86)     +2.41
clock excess, ps (152 at tt)        135.6       139.6       186.8       170.0       117.1       156.0
trim current, nA (100)              76.0        64.4        67.2        58.4        43.0        44.2
trimmed offset, mV (12)             8.65        7.13        9.69        8.43        9.07        8.68
trim span, mV (50)                  69.0        73.1        62.6        51.6        63.2        61.1
trim_settle offset, mV (12)         5.98        5.58        6.67        3.26        7.33        6.43
slicer_latch hold failures (0)      0           0           0           0           0           0
5 mV decision time, ps (40)         18.6        18.4        25.5        30.4        14.4        19.4
deskew range, ps (78)               153.3       153.4       178.1       166.6       133.6       152.7
deskew step, ps (4)                 2.01        2.01        2.58        2.38        1.79        2.13
deskew nonlinearity, steps (0.5)    (3.26)      (3.27)      (2.58)      (2.47)      (3.17)      (2.47)
widest V5 width difference, ps (3)  1.29        1.57        2.48        2.78        1.28        2.13
==================================  ==========  ==========  ==========  ==========  ==========  ==========

The clock-path budget holds at tt only, so its figures at the ss crossings (156.0 to
186.8 ps) fail no row. ``divider_phase`` read 0 ps, ``clock_skew`` 0.18 to 0.31 ps without
mismatch, and the edge settling rows lay between -1.62 and +0.02% (limit 2%), at every crossing.

Isolated bits at both parities
------------------------------

``tx_pulse`` now measures an isolated 1 and an isolated 0 at an even and at an odd serial
bit, and the short route's assist pull-down gate was widened for it (design notes,
Transmitter). The bench ran again at the six crossings with ``make crossed-corners
CROSSED_BENCHES=tx_pulse JOBS=2`` on 8c00292 (2026-12-23, schematic). The table gives the
widest row figure over both routes and both wire scales.

==================  ==========================  =====================
crossing            widest width difference     case
==================  ==========================  =====================
ff_hot_low          +0.993 ps                   short
ff_hot_low_slow_rc  +1.349 ps                   short
ss_hot_fast_rc      -2.532 ps                   long, doubled loads
ss_cold_fast_rc     -2.870 ps                   long, doubled loads
ff_cold_slow_rc     +1.130 ps                   short
ss_cold_high        +2.047 ps                   short
==================  ==========================  =====================

Open at the crossings
---------------------

The long route's timing margin and the deskew line's nonlinearity miss at every crossing,
as at the locked corners, and stay on the pending list with their causes.

Three short-route split cases read their reference more than 5 mV below the midpoint of
the received steady bits at the ff crossings: -5.36 mV (far die fast, ff_hot_low), -5.23
and -5.86 mV (far die slow and fast, ff_cold_slow_rc). The typical short case, which no
row holds, reads -7.20 mV at ff_cold_slow_rc and +5.22 mV at ss_hot_fast_rc. The figure
is the first of these three parts plus the second less the third, each read from the
case's parameter set and lane log:

- the trained reference less the DC midpoint of the steady levels (model), which spans
  -2.53 to +13.98 mV over the short cases at the crossings and is -1.50 to -0.57 mV in the
  three that miss;
- the lane's vref less the trained reference, -1.6 to -2.2 mV on the short route and -0.8
  to -1.2 mV on the long one, where the lane's pads sit near 0 V before the clock starts
  (design notes, Receiver front end, Start-up of the filter, not separated here);
- the midpoint of the lane's steady bits less the DC midpoint, +2.41 to +7.20 mV on the
  short route and -0.34 to +1.35 mV on the long one.

The vertical scan balances ones and zeros over a band of phases about the eye's crossing,
while the row takes the midpoint of the last bit of every run of four. On the short route
the two differ by an amount that moves with process and temperature, and the scan ends at
code 0, the bottom of its trim span, in six of the eighteen short cases (two at each cold
crossing). The cases are listed in ``signoff/pending`` (``crossed_short_reference``,
beside ``short_reference_span``) and are not mended.

The mended cases are not rows of the sign-off run, because that run is over its two-core
budget. ``make crossed-corners`` repeats them.
