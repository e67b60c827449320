Training at shifted clock tables
================================

The receiving die's training must find a deskew window and centre the code in it wherever
the eye falls in the line's range. We place the eye by moving both slicers' sampling tables
(``sample_even_s`` and ``sample_odd_s``) of a parameter set by the same shift, and train the
RTL of both dies in Icarus with its data path closed around the model, every bit on the same
shifted set. ``make training-shifts`` does this at every shift over one UI (62.5 ps), centred
on the set's own placement, on each set that a whole sign-off run or ``make lane`` left under
``build/signoff`` (the glob ``build/signoff/**/parameters_*.json``), or on the sets named by
``SETS``. ``STEP`` sets the shift step (0.25 ps by default) and ``JOBS`` the number of worker
processes, each with its own Icarus build and run folder. CI never runs it.

Each training is the ``train`` case of the logic bench, the same run as ``python3 -m
benches.train``, with the model's noise at 1 mV and jitter at 0.4 ps on fixed seeds and a
bound of 10,000 words. After it the case reads the status, failure and repair registers and,
where the link came up, replays each bit's training traffic on the model without noise from
the trained code outwards to find that bit's noise-free window. The table counts, for each
set, the shifts at which:

- the link stayed down (down),
- any bit ended with no deskew window (no window),
- a bit was repaired onto the spare (repaired),
- a bit's sampling instant lay more than one local deskew step from the centre of its
  noise-free window (off centre), the rule of the logic bench's window-shift cases.

The worst column gives the largest distance of any bit's trained point from its window
centre, in local steps, negative when early. A training that crashes or leaves a result
that cannot be read fails the target, while a set whose shifts fail is listed and the sweep
goes on.

Parameter sets
--------------

======================  =====  =========================================================================
set                 route  source
======================  =====  =========================================================================
tt (committed)      long   the test-case set, written by the model bench on 6e4a5a9
ff_cold (committed) long   the test-case set, written by ``lane_long`` in the whole run on 90ba92b
tt (committed)      short  the test-case set, written by the block stage of ``lane_short`` on 6e4a5a9
tt, ss_hot,         long   ``signoff sim signoff/lane.toml model --corner C -j 1``
ss_cold, ff_cold
tt, ss_hot,         short  block benches at the corner (below)
ss_cold, ff_cold
tt, far die slow    both   block benches with the receiving die at 0.735 V and rscale 0.85, the
                           transmitting die at 0.665 V and tx_rscale 1.15
tt, far die fast    both   block benches with the receiving die at 0.665 V and rscale 1.15, the
                           transmitting die at 0.735 V and tx_rscale 0.85
======================  =====  =========================================================================

The short-route and split-die sets come from the block stage alone, without the lane
transient. ``python3 -m benches.blocks ROUTE`` runs the same characterisation that the lane
bench runs in-process before its transient, and writes ``parameters_ROUTE.json``. It ran as
two extra command benches (``blocks_short`` and ``blocks_long``, with the lane benches'
cells) of a copy of ``signoff/lane.toml`` under ``build/``, for example ``signoff sim
build/shift_sets/shift_sets.toml blocks_short --corner ss_hot -j 1`` and, for a split case,
``--corner tt --at vdd=0.735 --at rscale=0.85 --at tx_vdd=0.665 --at tx_rscale=1.15``. The
lane bench itself is unchanged. Every set made here stays under ``build/``.

Outside signoff the reference filter's time constant comes from the set's corner. The
split-die sets therefore train with the typical passives in the filter, while their lane
runs use the receiving die's rscale. This moves only the settling waits of the vertical
scan, not the deskew search.

Run
---

- Command: ``make training-shifts SETS="..." STEP=1 JOBS=3`` with the 15 sets above
- Commit: 22c45d6
- Date: 2026-12-23, 00:53 to 02:00 UTC on 3 worker processes
- Step: 1 ps, 63 shifts a set from -31 to +31 ps, 945 trainings (0.25 ps steps were not run,
  because 3,750 trainings at about 13 CPU s each did not fit the time available)

Every figure comes from the model with the real RTL. Every training linked, and no bit
ended without a deskew window or was repaired at any shift of any set. No training crashed.
What failed is the centring rule alone.

====================  =====  ======  ====  =========  ========  ==========  =============  =============
set                   route  shifts  down  no window  repaired  off centre  worst (steps)  trained codes
====================  =====  ======  ====  =========  ========  ==========  =============  =============
tt (committed)        long   63      0     0          0         16          -3.33          29 to 97
ff_cold (committed)   long   63      0     0          0         1           -1.13          32 to 91
tt (committed)        short  63      0     0          0         6           -1.35          24 to 85
tt                    long   63      0     0          0         14          -2.73          29 to 97
ss_hot                long   63      0     0          0         1           -1.33          21 to 66
ss_cold               long   63      0     0          0         2           -1.39          24 to 106
ff_cold               long   63      0     0          0         3           -2.14          32 to 91
tt                    short  63      0     0          0         7           -2.00          24 to 85
ss_hot                short  63      0     0          0         0           -1.00          20 to 97
ss_cold               short  63      0     0          0         7           -1.92          22 to 81
ff_cold               short  63      0     0          0         4           -2.21          29 to 89
tt, far die slow      long   63      0     0          0         9           -1.86          28 to 90
tt, far die fast      long   63      0     0          0         9           -1.35          27 to 93
tt, far die slow      short  63      0     0          0         18          -2.60          26 to 86
tt, far die fast      short  63      0     0          0         5           -1.44          26 to 96
====================  =====  ======  ====  =========  ========  ==========  =============  =============

Shifts with bits off centre, in ps, with the number of bits in parentheses:

- tt (committed), long: -27 (1), -22 (1), -19 (1), -18 (2), -13 (9), -12 (1), -8 (1), -7 (1), -5 (1), -3 (1), -2 (1), +1 (1), +6 (1), +15 (1), +29 (1), +30 (1)
- ff_cold (committed), long: -2 (10)
- tt (committed), short: -30 (3), -20 (1), -15 (1), +1 (1), +20 (1), +22 (1)
- tt, long: -29 (1), -20 (1), -19 (1), -18 (4), -13 (10), -12 (1), -7 (1), -5 (1), -3 (1), -2 (1), +15 (1), +25 (1), +29 (1), +30 (1)
- ss_hot, long: -14 (1)
- ss_cold, long: -21 (1), +12 (1)
- ff_cold, long: -21 (1), -2 (5), +29 (3)
- tt, short: -30 (3), -20 (1), -15 (1), -2 (1), +15 (1), +20 (2), +22 (1)
- ss_hot, short: none
- ss_cold, short: -22 (1), -14 (1), -11 (1), -1 (1), +1 (1), +3 (2), +15 (1)
- ff_cold, short: -9 (1), +4 (1), +19 (4), +23 (10)
- tt, far die slow, long: -31 (5), -19 (1), -14 (1), -6 (1), -1 (1), +1 (1), +2 (1), +12 (1), +24 (1)
- tt, far die fast, long: -31 (1), -30 (1), -29 (2), -26 (1), -6 (1), +18 (1), +19 (1), +27 (1), +30 (1)
- tt, far die slow, short: -29 (1), -27 (1), -22 (1), -16 (1), -15 (1), -13 (1), -12 (1), -11 (5), -9 (2), -8 (3), +0 (1), +4 (1), +5 (1), +16 (1), +20 (1), +21 (1), +26 (2), +30 (1)
- tt, far die fast, short: -13 (5), +7 (1), +20 (1), +23 (3), +31 (1)

The trained codes are bit 0's over the shifts of a set. Most misses are one bit of
seventeen, just over one step early, like the single miss of the logic bench's window-shift
cases. Two shifts put many bits off centre on both sets of the same corner, so the
placement rather than one noise draw is the likely cause there: -13 ps on the typical long
sets (9 and 10 bits) and -2 ps on the ff_cold long sets (10 and 5 bits). The ff_cold short
set had 10 bits off centre at +23 ps, and the slow-far short split set 5 at -11 ps. The worst point, 3.33 local steps early, was at -3 ps on the
committed typical long set. These runs kept only each shift's worst bit, so the windows that
the logic measured at those shifts were not read back, and the cause is not analysed here.
