Design review
=============

The plan was first reviewed before design work by reading and arithmetic, with no circuit
simulation, and later reviews read the landed lane and its runs. Each table keeps the
finding, its severity, the fix that the plan and the circuits now carry, and the bench or
test that covers it. Where that bench or test is
not built yet, the item stands in ``signoff/pending`` under the key given in the last
column, and it is open.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A NAND SR latch behind the PMOS-input StrongARM sees set and reset together
       during every reset phase, drives both outputs high, and the demux reads every
       zero as a one.
     - high
     - ``rx_sr_latch`` is a NOR latch.
     - ``slicer_latch`` bench at every corner (rows ``review_r1_hold`` and
       ``review_r1_cases``), 5 mV and 300 mV of both signs at both common modes. The
       fault ``latch_nand`` draws the latch as a NAND latch and must fail
       ``review_r1_hold``.
   * - R2
     - The model had no clock path, so a code trained on the model could put the
       transistor sample near the eye crossing. The clock pair skipped the predriver.
     - high
     - ``tx_clock`` passes the forwarded clock through the same half-rate mux,
       predriver and segments as the data. The block benches give the model each
       slicer's sampling instant at every deskew code and the data crossing, both from
       the same transmit clock edge, at the lane run's own corner.
     - Rows ``model_sampling_long`` and ``model_sampling_short`` in the lane benches,
       with the deskew table measured on a replay of the spine's far tap (met on the
       long route at every corner; the short route is open at ff_cold with 4.70 ps,
       ``signoff/pending``). The model bench prints the receive clock path's excess delay over the data path
       (row ``review_v3_clock_excess``), and the fault ``clk_buffer_first_stage``, a
       first buffer stage drawn at a quarter of its width, must fail it and moves the
       trained code.
   * - R3
     - Four 400 ohm segments on the short route give only 0.61 VDD in the first wave
       at ss_hot, and the eye width falls to about 0.53 UI.
     - high
     - Four main and four assist segments on the short route (about 57 ohm in the UI
       after a transition, 100 ohm steady).
     - ``lane_short`` runs with the assist segments at every corner. Row
       ``eye_width_short`` is met at ss_hot and ss_cold (0.828 and 0.813 UI in the whole
       run on c94a6a3). The model's short-route width at 1e-15 is 0.468 and 0.521 UI
       there, which no row judges.
   * - R4
     - A 1.25 UI deskew range lets the centre of the widest window pick a cut-off eye
       at ff_cold.
     - high
     - Range of one UI plus the widest window plus two steps (about 115 ps at
       ff_cold), a 7-bit code, a coarse then fine sweep, whole windows only.
     - ``deskew`` bench, all 128 codes in one transient, rows ``deskew_range`` at
       ff_cold and ``deskew_step`` at ss_hot and ss_cold. ``logic`` bench, case
       ``centring_sweep``: the clock delay moved across one UI in 1 ps steps, every
       trained code within one step of the model's eye centre. The rebuilt line spans
       about 131 ps at ff_cold (1.95 UI are needed), so training finds a window there,
       and the lane benches run at ff_cold. The coarse sweep sums the errors of each run
       of errored codes, so a crossing that falls between two sweep points still counts
       (replay test ``tests/test_deskew_search.py``).
   * - R5
     - A coupling of 0.03 gives -31.6 dB between 50 ohm ports, outside the locked
       window.
     - high
     - Crosstalk is defined between 50 ohm ports like the loss, with inductive coupling
       about 0.057 above capacitive coupling.
     - ``channel`` bench, row ``channel_fext_long``. The model's eye with and without
       crosstalk is open.
   * - R6
     - With true crosstalk the long route at ss loses its eye height and width margins.
     - high
     - One post segment (seven main, one post) is the long-route baseline.
     - ``lane_long`` runs seven main and one post segment at every corner. Row
       ``eye_height_long`` is met at ss_hot and ss_cold (120.3 and 137.7 mV in the whole
       run on c94a6a3). The model's timing margin is open (R7).
   * - R7
     - The timing budget undercounted duty error, deskew quantisation and clock-line
       crosstalk, leaving about 0.16 UI.
     - high
     - One duty target of 2 ps for receiver, buffer and deskew, a 7-bit deskew, the post
       segment, and clock-line crosstalk in the model.
     - Row ``timing_margin_long`` (open: 0.051 to 0.155 UI over the corners, with 4.0
       to 5.6 ps of clock-line crosstalk, ``signoff/pending``) and ``logic`` bench,
       case ``even_window``.
   * - R8
     - The PMOS slicer has little overdrive at the short route's common mode cold, and
       a capacitive trim loses span there.
     - high
     - ss_cold is a corner, the slicer uses the lowest-threshold PMOS, and the trim is a
       voltage DAC at the reference input.
     - ``slicer_offset`` bench at every corner (rows ``slicer_offset_trimmed``,
       ``slicer_offset_samples`` and ``slicer_trim_span``), 30 fixed seeds at three
       common modes with the logic's trim search. ``slicer_decision`` bench (row
       ``review_r8_decision_time`` at ss_hot and ss_cold).
   * - R9
     - Seventeen per-bit dividers with unknown phase feed one clock domain, so one bit
       lands in the capture window with a probability near 0.9.
     - high
     - The dividers have a reset and are released together. Each bit's outputs leave
       with its own 2 GHz clock into a FIFO in the logic.
     - ``divider_phase`` bench at tt: two dividers started in opposite states are in
       phase after reset (row ``review_r9_phase``). ``logic`` bench, case
       ``random_phases``: random divider phases and deskew delays through a capture model
       that gives X inside setup and hold.
   * - R10
     - A most-significant-bit-first search never tests code 0, so +48 mV is repaired
       needlessly while -48 mV passes.
     - medium
     - The final code is tested too, and a slicer is out of range only if that code is
       0 or 31 and the decision still points outward.
     - ``logic`` bench, case ``trim_range_ends``, on both slicers of a bit. The
       typical trim table spans -72 to +77 mV, so the case places its offsets 1.5 mV
       inside and 5 mV beyond the table's own ends rather than at 48.5 and 55 mV.
   * - R11
     - The voltage budget's cursors did not add up to the DC level.
     - medium
     - The budget was rebuilt from computed responses. The model takes the rising and
       falling edge responses at the slicer input, because the short route's assist
       segments drive only after a transition and a single pulse does not superpose.
     - Rows ``review_r11_cursor_sum_long`` (``model`` bench) and
       ``review_r11_cursor_sum_short`` (``lane_short``, from its own block benches):
       each edge response settles to the step between the steady levels within 2%. The
       long route holds its edges for 2 ns and solves the levels with KLU, and both
       rows are met at every corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The long-route reference is a fixed fraction of the receiver's supply, but the
       received level follows the transmitting die's supply and resistors. A
       transmitter at 0.665 V with 57.5 ohm against a receiver at 0.735 V with
       42.5 ohm puts the eye centre at 127 mV and the reference at 166 mV, an error
       about as large as the half-eye at the slow corners.
     - high
     - rx_reference takes the received clock pair's common mode through a 50k and 2 pF
       low-pass filter on both routes, with a 5-bit trim of about 1 mV a code that the
       logic's vertical scan sets.
     - Lane benches at tt with the dies split each way on each route (rows
       ``review_s1_*``): no error over 128 bits, and the reference within 5 mV of the
       midpoint of the received steady levels. The long route meets both. The short
       route's reference row with the far die slow is open at +5.84 mV
       (``signoff/pending``).
   * - S2
     - The long tap was defined as half the received one level with de-emphasis. With
       seven main and one post segment a steady zero is not 0 V, so the tap sat about
       18 mV below the eye centre at the slow corners.
     - medium
     - The long tap is the midpoint of the received steady one and steady zero, half
       the full swing without de-emphasis: 0.5 x VDD x 50/111 = 0.225 VDD.
     - ``lane_long`` prints ``reference_offset_mv``, the reference less the midpoint
       of the steady levels seen at the slicer input (row ``review_s2_reference``).
   * - S3
     - Every data wire between the dies runs from transmitter to receiver, so a repair
       map found on the receiving die never reaches the transmitting die, which keeps
       sending the failed bit on its old line.
     - high
     - A sideband of one clock and one data wire each way carries training start
       with the route mode, pattern select, calibration and deskew done, the repair
       map and link-up. Every message has a check and an answer, and every wait for
       the far die has a time-out (``rtl/README.rst``).
     - ``logic`` bench, case ``sideband``: separate transmitting and receiving
       instances joined only by the model and the sideband repair a bit onto the
       spare, and a far die that never answers times out.

Review of the first lane at tt
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The lane costs about 6 CPU seconds a bit inside a whole sign-off run, so the run
       takes 43 to 48 minutes on 8 cores. About 1,000 of the 2,100 devices sit in the
       three predrivers.
     - high
     - One predriver slice instanced eight times with fewer devices, leaner demux,
       divider and deskew, one equivalent load for the sixteen dummy deskew inputs a
       phase, a shorter start-up, and the deskew bench in one ngspice session. Later,
       source stepping alone for the slicer, pulse and reference operating points, a
       1 ps step limit in the slicer-latch deck, and a model bench that characterises
       only the long route.
     - The lane benches print ``devices`` and ``cpu_seconds_per_bit``. The design notes
       (section Cost of the sign-off run) record the last whole run's wall time and CPU.
   * - V2
     - The clock buffer drives its 17 deskew inputs as lumped gates with no spine wire,
       so the clock path's delay, spread and energy are understated.
     - high
     - An estimated RC spine with 17 taps in rx_clock (150 fF and 80 ohm a phase), the
       buffer sized for it (64 and 256 fins) and the lane's bit at the far end.
     - Every lane, model and ``clock_skew`` run carries the spine, and the energy
       counts it. The model's deskew table is measured on a replay of the far tap's
       recorded clock. With every wire load doubled at ss_hot the far tap swings only
       0.04 to 0.58 V and the deskew line drops the clock at its longer codes, so those
       lane runs stop in their block benches (open, ``signoff/pending``).
   * - V3
     - The receive clock path holds about 180 ps more silicon delay than the data path,
       so after training the sampling point drifts with supply and temperature.
     - medium
     - The model bench measures the sampling instant less the data crossing at the
       trained code at each corner, with both dies 10 mV higher and 10 C higher (lower
       at the range's ends), and prints the drift per 10 mV and per 10 C. The datasheet
       is to state it with the retraining it implies.
     - ``model`` bench at every corner, stretch rows ``review_v3_drift_supply`` and
       ``review_v3_drift_temperature`` with no limit: -1.68 to -3.90 ps per 10 mV and
       +1.62 to +2.24 ps per 10 C (design notes, Model, Drift after training).
   * - V4
     - The interval between the falling edges of ckd and ckbd, not either clock's high
       time, sets the two sampling points, and mismatch at the spine's far tap can use
       the whole 2 ps budget.
     - medium
     - The block benches give the model each slicer's own sampling instant at every
       code. The receiver and buffer were widened for mismatch, and the deskew line
       was rebuilt so that every load has a twin crossed by the opposite edge.
     - ``clock_skew`` bench: row ``review_v4_skew`` at every corner, and the 30-seed
       mismatch run at tt, row ``review_v4_skew_mismatch``. It is open: the two deskew
       lines' stage inverters set it (4.83 ps sigma at code 127), three sizing attempts
       reached -5.89 ps at best, and 2 ps would need about 50 times their fins. A
       separately trained code for each line is outlined in the design notes
       (``signoff/pending``).
   * - V5
     - At ss_hot the transmitter shrinks isolated zeros. With every wire load doubled
       an isolated 0 no longer reaches the pad.
     - high
     - The rebuilt predriver balances the rising and falling delays from the half-rate
       mux to the pad at the slow corners.
     - ``tx_pulse`` bench: widths of an isolated 1 and 0 at an even and at an odd
       serial bit at the pad, into 50 ohm and into the open short route, at every corner
       and both wire scales (rows ``review_v5_*``, each on the parity farther from zero).
       A crossed run outside CI (ss_cold transistors with passives at -15% and -10%)
       needed the main slices' static pull-up device widened, and the isolated bits at
       both parities needed the assist pull-down gate's ``Nd_pf1b`` widened on the short
       route. That crossed run now gives -2.62 and -2.87 ps on the long route (8c00292,
       design notes, Transmitter).
   * - V6
     - The lane bench's aggressor generator took its taps from the newest end of the
       state, so the patterns named PRBS9 and PRBS15 repeated every 7, 3 and 21 bits.
     - high
     - One PRBS generator (``model.bits.prbs``) with the taps of each polynomial read
       from the right bits serves the victim and the aggressors.
     - pytest known-answer tests (periods 127, 511 and 32767, first bits from stated
       seeds, the recurrence). Every lane row re-run with true PRBS aggressors.
   * - V7
     - The clock pair's average does not cancel a rise-fall delay difference of the
       transmit path, about 5.5 mV a ps on the short route.
     - high
     - A trained 5-bit reference trim of about plus or minus 16 mV, set by a vertical
       eye scan at the trained phase, built into rx_reference.
     - ``logic`` bench, case ``reference_scan`` (a 12 mV reference error removed), the
       ``tx_pulse`` rows, and the split-die lane rows ``review_s1_*``.
   * - V8
     - The trim DAC's undegenerated sink mirror sets a random trim centre and pushes
       about 0.5 uA sigma into vref.
     - high
     - Sinks degenerated like the sources from 16-unit masters. Each weight steers a
       source and an equal sink together between the reference gate and vref, so the
       current through the trim resistor returns inside vref at every code. Steering
       to a local return was not used, because the whole code-dependent current would
       then flow in vref.
     - ``slicer_offset`` bench at every corner, with mismatch on every trim device
       (row ``review_v8_trim_current``, at most 100 nA a slicer into vref).
   * - V9
     - The split-die short tap of 0.3675 V on a 0.665 V supply leaves the PMOS slicer
       little overdrive, so a 5 mV decision can outlast the evaluation phase.
     - medium
     - The slicer is sized at the third common mode (6-fin pair, 12-fin tail).
     - ``slicer_decision`` and ``slicer_offset`` benches at three common modes, the
       split-die tap of 0.3675 V among them (row ``review_r8_decision_time`` at ss_hot
       and ss_cold).
   * - V10
     - Calibration voted 4 to 5 ns after each trim change, before the trim node settled.
     - high
     - Calibration slots wait 48 words.
     - ``trim_settle`` bench at every corner (row ``review_v8_trim_settled``).

Review of the corners
---------------------

The landed slice was read at every corner, with one whole sign-off run on a clean clone
(SIGNOFF OPEN, 28 of the 34 binding rows met) and the model's parameter sets of that run's
long-route lanes, on which the timing budget was recomputed. Figures taken from the
parameter sets are linear estimates, not simulations. W2 to W5 and W8 are built later, and
each stands in ``signoff/pending`` with that reason under the key in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model subtracts the clock line's crosstalk as the sum of its pull-down and
       push-up over the clock slope (4.0 to 5.6 ps). Crosstalk moves a sampling instant by
       at most the larger of the two, earlier on one side and later on the other (2.0 to
       2.8 ps), so the timing margin is understated by 0.032 to 0.044 UI at every corner.
     - medium
     - Each side of the timing margin loses its own shift.
     - A pytest case with an asymmetric clock crosstalk pulse against a hand-computed
       margin, and the ``model`` bench's printed shift on each side at every corner.
   * - W2
     - The neighbours' far-end crosstalk sets the long route's timing margin. The 1e-15
       contour at ss_hot is 0.727 UI wide without it and 0.375 UI with it, so even a
       centred point with no clock crosstalk has 0.188 UI against 0.2. Six main and two
       post segments give 0.449 UI at tt (0.474 now), a pre-cursor segment closes the eye,
       and coupling capacitors between the pads remove at most a quarter of the crosstalk.
     - high
     - Two cancel segments in each driver, one for each neighbour, driven from that
       neighbour's transitions. The clock line beside the clock lane's aggressor carries
       one too.
     - ``tx_crosstalk`` bench at every corner, and ``timing_margin_long`` at every corner
       (at least 0.2 UI, aim 0.22). Built later (``review_w2_crosstalk_cancel``).
   * - W3
     - A cancel leg that is off at rest cannot pull a low victim lower. At tt a 900 ohm
       leg moves a victim held at ground by +18.9 mV when it pulls up and by 0 mV when it
       pulls down, so the zero that a falling neighbour lifts keeps its crosstalk, and the
       ss_hot contour would reach only about 0.43 UI. A model pulse taken with the victim
       at one level hides this.
     - high
     - Both legs of a cancel segment are on at rest and a neighbour's transition drops
       one of them. The pull-down leg is about twice the pull-up, so both eye edges get
       about the same step, for about 0.04 pJ/b and a tenth of the swing.
     - ``tx_crosstalk`` with the victim held high and low, after a transition and steady,
       for a rising and a falling neighbour, at every corner. The model takes the high
       victim's pulse for the upper eye edge and the low victim's for the lower. Built
       later (``review_w3_cancel_rest``).
   * - W4
     - Separate codes for the two slicers can centre them on windows a UI apart. At
       ff_cold with the odd line 6 ps slower the only complete windows are 4 to 55 ps
       (even) and 60.5 to 111.5 ps (odd), so the bit's words come out scrambled and a good
       bit is repaired (about one training in two over 17 bits). A self-synchronising
       checker also flags the bit seven later, which the other slicer decides, so each
       window shrinks toward their overlap.
     - high
     - Both windows are chosen in the same period (both complete, the narrower one
       widest) and each slicer is centred in its own. Errors are counted against a locked
       PRBS7 reference. The range covers one UI, the widest window, the worst line offset
       and two steps, about 127 ps at ff_cold.
     - ``logic`` cases with the odd line 6 and 12 ps early and late and a one-code
       difference between the windows, the clock delay stepped across one UI at the fast
       and slow steps: every bit trains with both codes in one period and no repair, and
       errors on the odd slicer alone count nothing on the even one. Row ``deskew_range``
       at ff_cold. Built later (``review_w4_slicer_codes``).
   * - W5
     - The neighbour taps load each final mux output with about 18 fF of route (one bit
       pitch each way) and two gates, which no deck carried. The final mux's 12 ps edge
       into about 10 fF would slow to about 36 ps, on the path where V5 already lost
       isolated zeros.
     - high
     - A small buffer beside each final mux drives the taps. Every deck carries it, the
       estimated route and the far inverters, and the cancel slices are fed through them.
     - ``tx_pulse`` and ``tx_crosstalk`` at ss_hot and ss_cold at both wire scales,
       printing the mux edge into the predriver, the isolated 1 and 0 widths and the skew
       between cancel and main slices. Built later (``review_w5_tap_buffer``).
   * - W6
     - The deskew line's steps are uneven (0.62, 2.03, 0.96 and 1.80 ps in every group of
       four codes at tt, up to 3.19 ps at ss_hot), while the logic centres in codes. In the
       ``logic`` bench's ``centring_sweep`` the trained code lies 2.1 ps from the window's
       centre at one shift, so ``logic_failures`` fails. The trained point also lies
       0.047 UI from the contour's centre at ss_hot, and with a whole slow step of error
       the ss_hot budget closes at 0.196 UI even with cancellation.
     - high
     - Integral nonlinearity within half a mean step at every corner, so that the centre
       in codes is the centre in time, and ``logic_failures`` met again with the case
       unchanged.
     - ``deskew`` bench's integral nonlinearity (``max_inl_steps``), held within 0.5 by a
       project row at the bench's three corners (ss_hot, ss_cold and ff_cold), and the
       ``logic`` bench (row ``logic_failures``). The line is not even yet (2.49 to 3.15
       mean steps after its resize with slvt stage P devices and loads, three recorded
       placements before it, ``review_w6_deskew_inl`` open), and ``logic_failures`` is met
       on the typical sets remade from the present blocks, not by a fix of the line.
   * - W7
     - CI cannot finish on a 2-core machine. A whole run holds about 305 CPU minutes of
       jobs with the faults, about 153 minutes on 2 cores against CI's 120, before the
       flow and the cancel segments.
     - high
     - The doubled wire loads leave the sign-off run for a longer sweep outside CI. Each
       lane run falls to about 8 CPU minutes without sharing results between benches. The
       job budget is 150 CPU minutes before the flow and 180 with it.
     - The design notes' job table of the last whole run (section Cost of the sign-off
       run), summing to the budget, and each lane bench's printed ``devices`` and
       ``cpu_seconds_per_bit``. Open until one green whole run meets it (``ci_time``): the
       green run pinned to two cores on 6e4a5a9 took 86 min 2 s and 167.4 CPU minutes.
   * - W8
     - The receive die's logic synthesises to about 66,000 generic cells (9,400 flops,
       about 3,700 cells a lane, of which the deskew search takes 1,190, the vertical scan
       900 and alignment 620), too large for one run of the stock flow within CI's budget
       on 2 cores.
     - high
     - The flow hardens the transmitting die's logic, one receive lane and the receive
       control as separate blocks, with registered crossings and input and output delays
       of a third of a period.
     - Flow rows on each block (setup and hold slack at both corners, route violations)
       and the flow's CPU minutes in the job table. Built later (``flow`` and the
       ``flow_*`` rows).

Review of the landed slice
--------------------------

The slice of 90ba92b was trained on the model with its parameter sets' clock tables moved
as mismatch, drift and another route length move them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Bits found no deskew window when the eye lay near either end of the line's range
       (ff_cold, tt at -4.5 ps).
     - high
     - Every window bounded by errors counts, and the coarse sweep takes every second code.
     - ``logic`` cases ``window_shifts_tt_long`` and ``window_shifts_ff_cold_long`` (row
       ``logic_window_shifts``). ``make training-shifts`` trains on each parameter set at
       every clock shift over one UI, outside CI, recorded with its failures in Training at
       shifted clock tables.
   * - X2
     - A divider's start depended on when its reset was released. A release 21 ps or less
       before the ckd fall stopped ck2o in the fast-far split case, so the lane bench timed
       its release from the trained clock phase, which nothing on silicon knows.
     - high
     - ``rx_reset_retime`` releases both dividers of a bit shortly after the second rising
       edge of that bit's ckd that finds the reset low. The retimer and the first divider
       take ckd and a local inversion of it, never ``ckbd``. The lane benches release the
       reset at a fixed time.
     - ``divider_phase`` at every corner, 16 release phases over one ck8 period in one
       transient, the steps taking ``ckbd`` at 0, -12 and +12 ps in turn (rows ``review_x2_divider_pairs``,
       ``review_x2_divider_cases`` and ``review_x2_divider_phase``), and ``lane_long`` and
       ``lane_short`` with the fixed release.
   * - X3
     - The vertical scan read the reference before it settled. It counted 10 ns after each
       trim change, while the filter node of ``rx_reference`` has a time constant of about
       48 ns at tt and up to 60 ns at ss, and the model applied each trim at once, so no
       bench could see it.
     - medium
     - After a step of n codes each bit waits ceil(60.24 ns * ln(4n)) words, until the step
       has settled to a quarter of a code at the slowest corner, and the model's reference
       follows the filter's time constant from each corner's rscale and cscale.
     - ``logic`` case ``reference_settling``.
   * - X4
     - A longer settle could not go into the shared slot timer, whose 8-bit counter would
       wrap, the scan's time-out counted no waits, and a shared wait would be taken at every
       trim change of any of the 17 bits.
     - high
     - Each bit's scan has its own wait counter (9 bits) that holds only its own counting,
       the slot timer is unchanged, and the scan's time-out adds 13 of the longest waits
       and a slot each.
     - ``logic`` cases ``reference_settling`` (bits whose scans end up to 540 words apart)
       and ``reset``, and the replay test of the scan's waits.
   * - X5
     - A code change of the deskew line sent short phases to the dividers. With the line
       loaded as in ``rx_bit`` the shortest ckd phase was 20.0 ps at ff_cold and 18.7 ps at
       ss_hot, after 127 to 2. Without a second reset the dividers ran on but lost their
       phase: one divider made a single edge for two ckd rises 59 ps apart, and in 2 of the 4
       changes at each corner the bit ended out of phase with a line that held the new code.
     - high
     - The logic pulses each bit's ``divider_reset`` for four words after every change of
       that bit's deskew code, at the start of the slot's 12-word settle, and holds it for
       the first 16 words of training. ``rx_reset_retime`` restarts both dividers on a fixed
       ckd edge.
     - ``divider_code_change`` at ff_cold and ss_hot, 127 to 2, 127 to 0, 63 to 0 and 63 to
       64, each followed by a retimed reset, every bit back in phase with the reference line
       (rows ``review_x5_code_change_failures`` and ``review_x5_code_change_cases``), and every
       ``logic`` case, whose link stops ck2o while the reset is high and prints
       ``code_changes_without_reset`` (0).
