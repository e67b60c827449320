Design notes
============

Each note records a design failure met while building the slice, with the figure and the
run that showed it, its cause, and the fix or that it is still open. Circuit runs are
schematic runs in ngspice 45 on the ASAP7 models, the logic runs in Icarus, and figures
marked model come from the Python model. A scratch run is a copy of a bench's own deck
with a change or more probes, run once and not kept in the project. The figures of the
last whole sign-off run are in the README (section Results).

Transmitter
-----------

- **First predriver timing.** The first predriver gave dp its opposite sense through an
  always-on pass gate that drove all sixteen function gates, and post switched 5 to 10 ps
  after main at tt. With the pass gate at the predriver input the shared nets matched
  within 0.5 ps, but with d and dp in one AOI or OAI stack post was still 4 to 5 ps slower,
  because its switching device sat mid-stack. Separate pull-up and pull-down paths with
  the data device next to the output brought main and post within 1.3 ps. The pd rising
  edge then led the pu edge by about 5 ps, and 2-fin NMOS data devices in the pd gate
  against 4-fin ones in the pu gate brought every pair within 1.4 ps.
- **Predriver size.** The first predriver held 332 devices an instance in eight hand-copied
  slices, about 1,000 of the first lane's 2,100 (design review V1). It is now one 28-device
  slice instanced eight times behind two shared chains, 238 devices. Function logic
  shared across slices would load the shared nets differently for each segment setting.
  The rebuild costs about 8 fJ/b more, and its pull-up and pull-down gate edges are 2.4 to
  3.1 ps apart at tt, above the plan's 2 ps, while the isolated 1 and 0 at the pad stay
  within 3 ps of each other (``tx_pulse``), as review V5 needs.
- **Post and dp in the rebuilt predriver.** With 40-fin bypass devices post came 2 to 3 ps
  after main, because the bypassed group's inner node rides on pu and pd. Narrower bypass
  devices bring it to 1 to 2 ps. The dp pass gate was slower than the inverter it stood
  in for, so the dp chain has one inverter fewer and no pass gate.
- **Charge sharing in the final mux's select.** The half-rate mux selected with clocked
  inverters whose clock device sat at the select node, so the inner stack node was shared
  onto the select at every edge. At ss_hot with doubled loads an edge after a single bit
  came 4 to 7 ps earlier than one after a run, which shrank isolated bits (review V5).
  Swapping the stack order gave 23 to 32 ps, still pattern-dependent. A pass-gate select
  fed from static inverters gives 16.9 to 18.2 ps for every edge.
- **Setup of the final mux's input latch.** The streams change about 30 ps before ck rises,
  and the one-fin latch settled 4 to 5 ps after the edge at ss_hot with doubled loads. A
  two-fin pass-gate latch and one inverter settle 22 ps before it.
- **Rising pad edge at a crossed corner.** ``tx_pulse`` at ss_cold transistors with
  passives at -15% and -10% gave -3.055 ps on the long route against the 3 ps of
  ``review_v5_long_width`` (-3.353 ps with doubled loads). The width difference is twice
  the mean falling delay less the mean rising delay at the pad, and in a probed scratch copy
  the rising edges came 1.53 ps late on average. The predriver's gates moved by less than
  0.1 ps from the locked ss_cold, so the legs are the cause. From a main slice's gate edge
  to the pad's mid-level a rising edge takes 6.79 ps and a falling one 4.71 ps there (6.76
  and 5.05 ps at ss_cold, 5.72 and 4.81 ps at tt), because with the resistors 15% low more
  of each leg's resistance lies in its transistor. The short route has the opposite sign,
  at worst +2.418 ps at ss_hot with doubled loads, so a change that moves both routes alike
  cannot centre both. In scratch copies at those two cases a wider pull-up leg (``Nup`` 72
  to 84 fins) gave -2.808 and +3.875 ps, a wider pull-up data device (``Nu_a`` 18 to 22)
  -1.703 and +3.946 ps, and a narrower ``Nd_pf1`` (12 to 8) -3.257 and +2.566 ps. ``Nu_f1b``
  in ``tx_predriver_slice`` is now 44 fins instead of 24 (-2.777 and +2.717 ps, 32 fins gave
  -3.067 and +2.571 ps). It conducts only in a main slice, so the long route (seven main
  slices) moves about twice as far as the short one (four), and every locked and crossed
  case is within 3 ps. The device adds its capacitance to the post and assist stacks, so
  the post pull-up gate follows the main one by 1.28 ps falling and 1.77 ps rising at tt
  (0.85 and 1.47 ps before). The predriver's energy moved from 10.910 to 10.915 fJ/b.
- **Isolated bits at both serial parities.** Even bits leave the final mux through its d0
  latch while ck is high, and odd bits through the d1 master and slave while ck is low.
  The first ``tx_pulse`` pattern held both isolated ones at odd bits (5 and 11) and both
  isolated zeros at even bits (22 and 28), so each row figure also carried any even/odd
  difference of the mux. The pattern now has isolated ones at bits 5 and 12 and isolated
  zeros at bits 23 and 30. The bench prints the four widths and the difference at each
  parity, and each ``review_v5_*`` row takes the parity farther from zero. On 0eaa233 the
  short route then gave +3.077 ps at ss_hot with doubled loads (+2.280 ps at the odd
  parity), against +2.717 ps from the old pattern on 124fa25, so
  ``review_v5_short_width_wire2`` failed.

  The mux is not the cause. In the bench's waveform of its output d from the same run,
  the four isolated widths lie between 62.18 and 62.60 ps, and even and odd edges leave
  within 0.09 ps of each other. A scratch run at that case with the whole pattern one bit
  later moved the larger difference to the odd parity (+2.963 against +2.388 ps), so it follows each bit's place
  in the pattern. Compared bit for bit, the two runs put 0.11 ps of the difference on the
  parity with doubled loads and 0.03 ps with plain loads. The rest comes from the
  neighbours of each isolated bit on the open short route. The zero at bit 30 is about
  0.4 ps narrower than the one at bit 23, and the one at bit 12 about 0.25 ps wider than
  the one at bit 5, while on the terminated long route the two parities stay within
  0.11 ps of each other at every corner.

  The assist segments (four of the short route's eight) drive both edges of every isolated
  bit, so the short route's balance follows their leg gates. Scratch copies of 0eaa233
  with one predriver device changed gave these row figures at the two cases nearest the
  limit:

  ==================  ============================  ============================
  change              short, ss_hot, doubled loads  long, ss_cold, doubled loads
  ==================  ============================  ============================
  none                +3.077 ps                     -2.184 ps
  Nu_f1 40 to 24      +2.956 ps                     -2.309 ps
  Nu_b 18 to 16       +2.730 ps                     -2.305 ps
  Nu_b 18 to 14       +2.294 ps                     -2.444 ps
  Nd_pf1b 28 to 40    +2.935 ps                     -2.207 ps
  Nd_pf1b 28 to 56    +2.814 ps                     -2.224 ps
  ==================  ============================  ============================

  ``Nu_f1`` and ``Nu_b`` also slow the post segment's rising edge, and ``Nu_b`` sits beside
  ``Nu_f1b`` in every main slice, so the long route loses as much as the short one gains
  (``Nu_f1``) or a third as much (``Nu_b``). ``Nd_pf1b`` conducts in post and assist only and
  shares its node with ``Nd_pf0b`` in assist, so it moves the short route about six times
  as far as the long one. It is now 56 fins (8c00292). The crossed case that set ``Nu_f1b``
  gives -2.870 ps on the long route (ss_cold_fast_rc with doubled loads, -2.823 ps on
  0eaa233), and every crossing lies within 3 ps (``make crossed-corners
  CROSSED_BENCHES=tx_pulse JOBS=2`` on 8c00292, schematic).

  Row figures on 8c00292 (``signoff sim signoff/lane.toml tx_pulse --corner C -j 2``,
  schematic), even and odd parity, the row taking the one farther from zero:

  =======  ==============  ==============  ==============  ==============
  corner   long            long, doubled   short           short, doubled
  =======  ==============  ==============  ==============  ==============
  tt       -0.642, -0.738  -0.993, -0.953  +1.244, +1.190  +1.227, +1.217
  ss_hot   -1.328, -1.311  -1.537, -1.604  +2.609, +1.941  +2.814, +2.019
  ss_cold  -1.899, -1.886  -2.123, -2.224  +2.186, +1.783  +2.350, +1.865
  ff_cold  +0.033, +0.074  -0.243, -0.194  +0.831, +0.935  +0.698, +0.817
  =======  ==============  ==============  ==============  ==============

  Both lanes at tt on 8c00292 (``signoff sim signoff/lane.toml lane_long --corner tt
  --at wire_scale=1 -j 1`` and the same for ``lane_short``, schematic, with their split-die
  cases) carried 128 bits without an error. Energy is 0.2460 pJ/b on the long route and
  0.1479 pJ/b on the short one, against 0.2460 and 0.1477 pJ/b in the last whole run
  (README, section Results). The
  lanes at the other corners and the model bench were not run on this change.

Channel
-------

- **Coupling of the external inductance only.** The first coupling set put the plan's
  0.057 straight into the K elements, and the ladder gave -30.7 dB of far-end crosstalk on
  11 mm instead of -26 dB. The skin ladder's internal inductance is not coupled, so only
  about 0.075 of the total inductance coupled at 8 GHz. K is now 0.217 on the external
  inductance, which is 0.155 of the total at 8 GHz.
- **Loss ratio between the routes.** With a capacitive coupling of 0.04 of C, tuning the
  short route to 2.08 dB left the long route at 6.71 dB, above its window, because the loss
  grew 3.23 times from 3.5 to 11 mm (ripple from the complex line impedance). A coupling of
  0.10 of C with K retuned brought the ratio to 3.14.

Receiver front end
------------------

Each bit's ``rx_reference`` filters the received clock pair through 50k from each pad into
2 pF, so vref follows the far die's supply, resistors and line drop. A 5-bit R-2R trim
moves vref by about vdd/700 a code, and on the long route ``ref_sel`` adds a 400k leg to
ground that brings the middle code onto the pads' average. Seventeen filters load each
clock pad with about 2.9k, and the node settles in about 45 ns.

- **Reference pulled by the slicers.** The first reference, a 35k divider with about 6k at
  the tap, sat 6.5 mV above the steady midpoint in the first typical long lane, because
  the clocked slicers pump charge into vref. The filter above replaced it (review S1).
- **Clock average above the data's midpoint.** At tt the short route's clock pads average
  18.7 mV above their static midpoint, because the clock's edges at the pads differ by
  about 3.4 ps (review V7), and the slicers' trim currents pull vref a further 7.9 mV down
  through the filter's 23k (block benches of ``lane_short``). The trim takes both, so the
  short route trains near the bottom of its span.
- **Reference pulled up in the lane.** The first long lane with the filter trained code 17
  (157.6 mV on the model), yet vref climbed from 157.2 to 161.9 mV over the run and ended
  3.3 mV above the midpoint (limit 3 mV). The slicers' trim bias sits behind megohms and
  started from zero, so the trim sources pushed up to 1.9 uA into vref for about 10 ns.
  Starting only the bias nodes still left 1.1 uA of charge sharing. The lane bench solves
  the operating point of its reference and slicers at the trained codes and starts every
  node of them there, except the StrongARM and data-gate nodes.
- **Start-up of the filter.** The pads sit near 0 V for about 200 ps before the clock
  starts, which costs vref 2.4 mV on the long route and 4.2 mV on the short route, and the
  45 ns node recovers only slowly over the run. The lane's reference offset carried it
  until the bench started vref above its operating point by the charge that the clock
  bench's pads, ramped and started as in the lane, take from the filter over their 1.6 ns
  run (0.92 mV on the long route at tt). See Long-route reference after the kickback
  cancel in Slicer.
- **Reference sweep.** In the first long split case trim code 23 ended on a false solution
  under dynamic gmin stepping (one trim inverter at 50 mV with megamperes in its supply).
  The reference and start-up operating points use source stepping, and the lane checks its
  start against the reference bench within 2 mV. One value of 32 had also come out inside
  a note on gmin stepping, so each is printed from its own plot after the sweep.

- **Short-route reference with the far die slow.** ``review_s1_short_slow_far_reference``
  read +5.84 mV against 5 mV in the whole run on c94a6a3. The vertical scan balanced ones
  and zeros at the single phase where its walk stopped, 4.4 to 5.3 ps after the pattern's
  crossing, where the short route's edges meet 3 to 4 mV above the steady midpoint because
  the assist segments make rise and fall asymmetric. The count there moves about 0.3 ones
  a code, so noise moved the result by several codes. Each probe of the scan's binary search
  now sums the ones over the even codes from 12 below to 8 above the phase where the errors
  start, in windows of two PRBS7 periods (16 words less two decisions), and a route step
  (``REF_STEP``) follows. With one-period windows each slicer met half the patterns, and
  identical bits of the noise-free typical short model trained codes 8 to 13 (9 and 10 now).
  The model shows no crossing offset left to remove, so both route steps are 0. The short
  split cases at tt then read -2.80 and -2.80 mV (``signoff sim signoff/lane.toml lane_short
  --corner tt --at wire_scale=1``, schematic), and the long case with the far die slow
  +0.58 mV. Training grew from 2.29 to 3.81 us. Crosstalk that is not the training pattern
  still moves the balance: in the logic bench the spare, beside the PRBS15 aggressor whose
  pulse is 43 mV on the short route, ends +13.3 mV from its midpoint.

Slicer
------

- **Kickback on one gate only.** With the reference gate straight on the 30 fF trim node
  and the data gate behind its switch, the kickback lifted the data gate by about 47 mV,
  and every -5 mV input was decided high at tt. An always-on copy of the data switch in
  front of the reference gate makes the kickback common mode.
- **Trim current through vref.** The first trim DAC returned its net current through vref,
  and its NMOS sinks ran about 15% above the PMOS sources at the short tap, so vref sat
  33 mV low at tt (about 3 mV after a first mend). Its sinks copied a one-fin master in
  weak inversion with no degeneration, about 0.5 uA sigma into vref a slicer (review V8).
  Every weight now steers a degenerated PMOS source and an equal NMOS sink (two fins a
  unit) between the reference gate node and vref, from sixteen-unit masters. A local
  return was rejected, because the whole code-dependent current of Rtrim, up to 31 units,
  would then flow in vref.
- **Masters below saturation.** With slvt masters at 10 to 20 nA a fin the sink master sat
  at about 53 mV of gate voltage, and the sinks ran up to 18% above the sources at 0.35 V
  (about -60 nA net, scratch operating points). The bias and weight devices are lvt and
  stacked two high, and the sink copy resistor is about 6% above the master's, which
  centres the remaining drift (sinks +4.5%, sources -2% from the long tap to 0.3675 V).
- **Sinks out of compliance at the long tap.** At code 0 the gate node sits near 0.08 V and
  the sinks leave saturation, so the net current rises by 20 to 40 nA and the trim range's
  low end is a few mV shorter than its high end.
- **Trim current at the hot crossings.** ``review_v8_trim_current`` read 103.0 nA at the
  crossing ss_hot_fast_rc and 97.3 nA at ff_hot_low (limit 100), against 63 to 90 nA at the
  locked corners (``signoff sim build/crossed/crossed.toml slicer_offset --corner C`` on
  c97dd47, schematic, with the configuration that ``make crossed-corners`` writes). The
  worst seed at ss_hot_fast_rc sat at code 0 on the long-route tap (139 mV). The gate node
  is then near 72 mV, and the sinks' upper devices keep about 32 mV of drain voltage against
  74 mV in their master, so even without mismatch the slicer puts +67 nA into vref there,
  against +9 to +11 nA at codes 16 and 31 (scratch operating points). Heat raises the drain
  voltage that saturation needs, the low supply and resistors put the tap at 139 mV (147 mV
  at ss_hot), and the low resistors raise every weight by 1/rscale, so both this shortfall
  and the mismatch grow in nanoamperes. At ff_hot_low the worst seed sat at the split-die
  tap, where the sinks gain on the sources.

  Every resistor of the trim DAC is now 1.5 times its former value, and Rtrim 300k instead
  of 205k keeps the step at tt (4.6 mV a code). A unit carries about 7.8 nA at tt instead
  of 11.5 nA (scratch operating points). The same command on the new DAC gives:

  ==============  ====================  ==============  ===============
  corner          trim current          trimmed offset  trim span
  ==============  ====================  ==============  ===============
  tt              74.98 to 49.74 nA     8.885 to 8.948  60.41 to 60.44
  ss_hot          69.09 to 44.11 nA     9.900 to 8.102  64.89 to 66.16
  ss_cold         62.84 to 42.00 nA     8.729 to 8.803  53.01 to 52.98
  ff_cold         89.71 to 59.63 nA     8.745 to 8.795  62.03 to 61.87
  ss_hot_fast_rc  103.03 to 67.16 nA    9.309 to 9.693  61.66 to 62.64
  ff_hot_low      97.30 to 76.01 nA     8.945 to 8.650  67.29 to 69.01
  ==============  ====================  ==============  ===============

  Offsets and spans are in mV. Twice the resistors (Rtrim 410k) gave 50.9 and 65.1 nA at the
  two crossings but left 0.95 mV of a step from code 16 to 8 at the calibration vote at
  ss_cold, so it was not kept. With 1.5 times the trim node settles with about 8.6 ns at
  ss_hot and ss_cold and leaves at most 0.32 mV of that step (scratch transients of one
  slicer in reset). ``trim_settle`` (``signoff sim signoff/lane.toml trim_settle --corner
  C``) ends on the same four codes as before at every locked corner and reads 5.849, 7.750,
  3.967 and 6.731 mV at tt, ss_hot, ss_cold and ff_cold (5.845, 7.122, 3.981 and 6.810 mV
  before). The ss_hot figure moved with the level of code 11.

  In the lanes the DAC draws about 0.23 uA less a slicer at tt, about 0.02 fJ/b for a bit's
  two slicers. Without mismatch the net current at the trained codes (14 to 16) falls by 5
  to 7 nA a slicer at the long-route tap and moves by -0.4 to +1.8 nA at vdd/2 (scratch
  operating points at the four locked corners), so a bit's vref, behind about 23k, moves by
  at most 0.33 mV, less than a reference trim code. Ctrim is unchanged, and under a running
  8 GHz clock the trim node still averages within 0.12 mV of its operating point (scratch
  transients at tt and ss_hot). Both lanes ran on the new DAC at the six crossings without
  an error (doc/crossed_corners.rst).
- **Offset at code 16.** Degenerating the gate sink to even out the code-16 offset between
  the common modes (+2.2 mV long, -6.0 mV short) cut the spread only from 8.2 to 6.7 mV for
  nine more fins. Calibration takes it instead.
- **Offset at the long tap.** The 2-fin cross-coupled PMOS moved the threshold by 1.3 mV per
  mV of their own threshold, the untrimmed offset reached 83 mV (sigma about 35 mV), and
  3 of 30 seeds fell outside the trim range (``slicer_offset`` at tt). They are now 6 fins
  and the cross-coupled NMOS 4.
- **Calibration reading another threshold.** With 2-fin lvt input switches the thresholds
  through the vref switch and the pad switch differed, because the switches' resistance at
  mid-rail sets the kickback at the data gate, and some seeds kept up to 9.6 mV after trim
  (one differed by about 12 mV). 4-fin lvt switches bring that seed to about 2 mV. 4-fin
  slvt switches leaked up to about 60 nA between pad and vref at ss_hot.
- **Decision time at the split-die tap.** An 8-fin tail and 4-fin pair took 40.45 ps for
  5 mV at 0.3675 V at ss_cold (``slicer_decision``). A 12-fin tail and 6-fin pair take
  30.3 ps.
- **Threshold at code 16 above 5 mV.** The codes run in odd units from -31 to +31, so code
  16 sits about 2.1 mV above the span's centre, and the untrimmed threshold at the long tap
  is 6.2 mV at tt. ``slicer_latch``, which does not calibrate, therefore decides its +5 mV
  long-route input low at tt (1 of 32), and three 5 mV decisions go against their sign at
  ss_cold. No row counts those.
- **Calibration voting before the trim node settled.** ``trim_settle`` read 14.34, 26.09,
  19.53 and 18.30 mV after trim at tt, ss_hot, ss_cold and ff_cold against 12 mV
  (``signoff sim signoff/lane.toml trim_settle --corner CORNER``, schematic), with three
  or four of its four slicers at code 7 where their settled codes are 8 to 11. Each slot
  waited ``SETTLE_WORDS`` (10) plus two words, and the path from the slicer to the
  counters takes about seven, so the vote was taken on decisions made 3.9 to 4.8 ns after
  the trim change. The reference gate settles behind Rtrim with 4.65 ns at tt, 5.5 ns at
  ss_hot, 5.8 ns at ss_cold and 3.65 ns at ff_cold (scratch transients of one slicer
  stepped from code 16 to 8, held in reset), so after code 16 read low code 8 was judged
  11 to 19 mV short of its level. The slicer_offset bench starts every decision from an
  operating point at its code, and the model applies a trim at once, so neither saw it.
  A calibration slot now waits ``CAL_SETTLE_WORDS`` (48), the votes fall 41.9 to 42.8 ns
  after each change, and the bench reads 5.85, 7.12, 3.98 and 6.81 mV at codes 8 to 11.
  Training in the logic bench grew from 3.55 to 3.87 us (``signoff sim signoff/lane.toml
  logic``). A trim DAC fast enough for the old slot was not tried, because Rtrim sets the
  trim step and Ctrim holds the trim node against kickback, and both enter every lane,
  model and offset bench and the committed parameter sets. The bench's first cut clocked
  six slicers from eight ck8 periods before each counted word and cost 257 CPU seconds at
  tt, and steps above 20 ps stopped the transient (trapezoidal everywhere, Gear inside a
  clocked span without PWL points), so it runs four slicers with a two-period run-in under
  Gear and costs 80 to 94 CPU seconds a corner. Scratch copies of the bench with the clock
  running through the whole search (trapezoidal, 2 ps steps, 6.4 CPU minutes on the old
  wait and 21 on the new) ended three of the four slicers at code 7 at ss_hot on the old
  wait, and one code higher than the bench on three slicers at tt and two at ss_hot on the
  new wait. The slicer's threshold under a running clock thus differed from the one-shot
  threshold that ``slicer_offset`` and the bench's short spans see by up to about a code
  (Threshold under a running clock, below).
- **Threshold under a running clock.** We ran one slicer with its trim DAC, SR latch and
  latch load in scratch decks, the pad input at a DC level or stepped by 0.04 mV a cycle
  after a 40 ns run-in, once as a single evaluation from the operating point and once under
  the running 8 GHz clock (trapezoidal, 2 ps step limit, schematic). At tt seed 1 at code 9
  on the long-route tap decided at -1.58 mV one-shot and at -6.30 mV under the clock (input
  less vref). Three causes were found.

  - Every evaluation pushes charge from the reference gate through its switch into Ctrim,
    and every reset draws it back. Under the clock trim_out therefore steps by about
    7.5 mV between the two halves. Its average stays within 0.06 mV of the operating point,
    since Rtrim carries no extra current, so at each clock fall trim_out sat 4.0 mV below
    the level that a one-shot evaluation starts from. The data gate's charge goes to the
    150 fF pad or to vref, which hardly move. Without mismatch at code 16 the two thresholds
    differed by -3.79 mV, and by +0.08 mV with Ctrim raised to 20 pF in a scratch copy.
  - The tail has no reset device. From the operating point an evaluation starts with the
    tail at 120 mV, under the clock at 184 mV (seed 1, code 9). With trim_out held by the
    20 pF, seed 1 still moved by -1.05 mV at code 9 and -0.77 mV at code 16, the slicer
    without mismatch by less than 0.1 mV, and seed 1 at code 16 by +0.08 mV once a scratch
    device emptied the tail in reset.
  - At ss_hot the one-fin output reset left about 1 mV on each output at the end of the
    reset half, 2 mV apart in favour of the last decision. The threshold after a run of ones
    then sat 1.48 mV below the one after a run of zeros (seed 1, code 9, long tap). At tt the
    two agreed within the 0.1 mV of the ramp.

  The slicer now carries a copy of the input device (slvt, six fins as the pair) with its
  gate on trim_out and source and drain on ck, which moves the opposite charge at every
  clock edge, since ck swings as the pair's tail and drains do, inverted. A one-fin NMOS
  empties the tail in the reset half, and the output reset devices have two fins. With four
  and eight fins the cancel device left -1.19 and +1.50 mV at tt (code 16, no mismatch,
  one-fin output reset), and six fins +0.14 mV. The same scratch decks on the mended slicer
  give these running thresholds less the one-shot ones (mV, after a run of zeros and after
  a run of ones):

  ========  ================  ================  ================  ================
  corner    long tap, mended  long tap, before  vdd/2, mended     vdd/2, before
  ========  ================  ================  ================  ================
  tt        +0.10, +0.14      -4.78, -4.74      +0.14, +0.22      -2.42, -2.34
  ss_hot    +0.06, +0.14      -2.74, -4.22      +0.06, +0.18      -1.82, -2.22
  ss_cold   +0.06, +0.10      -3.82, -4.06      +0.10, +0.26      -1.86, -1.86
  ff_cold   +0.18, +0.22      -4.90, -4.86      +0.26, +0.30      -2.98, -2.94
  ========  ================  ================  ================  ================

  The long tap is seed 1 at code 9 and vdd/2 seed 18 at code 11. A quarter of a trim code
  is 1.0 to 1.2 mV over the four corners.

  The one-shot threshold at code 16 moved with the change, because trim_out no longer rises
  inside the evaluation. ``slicer_decision`` (``signoff sim signoff/lane.toml
  slicer_decision --corner tt`` on 1f05fac, schematic) reads 0.09 mV at the long-route tap
  and -1.03 mV at vdd/2, against 6.12 and 3.43 mV on 0a424dc. Its decision time is 20.23,
  26.76, 31.33 and 14.89 ps at tt, ss_hot, ss_cold and ff_cold (19.53 ps at tt before).
  The same command for ``slicer_offset`` reads 9.11, 7.58, 8.56 and 8.68 mV after trim at
  tt, ss_hot, ss_cold and ff_cold (8.95, 8.10, 8.80 and 8.80 mV in Trim current at the hot
  crossings), with the same trim spans and trim currents. ``slicer_latch`` delivers its 32
  decisions at the four corners and now decides none against its sign.

  ``trim_settle`` now runs its first slicer (seed 1 at the long-route tap, where the shift
  was largest in the scratch decks before the change) at
  its final code under a free clock after the calibration: a 20 ns run-in 3 mV below its
  one-shot threshold, then steps of 0.5 mV once a cycle up to 3 mV above it and back. Each
  threshold comes from the two step cycles about the change of decision, read as
  ``slicer_offset`` reads a pair of one-shot evaluations. The larger difference from the
  bench's one-shot threshold, in mean trim steps of that slicer, is the project row
  ``running_clock_threshold`` (within a quarter of a code). On the former slicer the run
  stops, since its first step, 3 mV below the one-shot threshold, decides 1 (tt, the bench's
  code on a scratch deck). On 1f16230 (``signoff sim signoff/lane.toml trim_settle --corner
  C``, schematic) it reads:

  ========  ==============  ==============  ========  =======  =======  =====  ===========
  corner    final codes     worst trimmed   one-shot  after 0  after 1  step   shift
  ========  ==============  ==============  ========  =======  =======  =====  ===========
  tt        10, 11, 11, 12  3.44 (5.85)     -3.44     -3.57    -3.35    4.51   -0.03 codes
  ss_hot    10, 11, 11, 12  3.94 (7.75)     -2.31     -2.47    -2.06    4.83   +0.05 codes
  ss_cold   10, 11, 11, 11  7.27 (3.97)     -0.23     -0.55    -0.41    4.02   -0.08 codes
  ff_cold   11, 12, 11, 12  4.31 (6.73)     -2.26     -1.60    -1.40    4.63   +0.19 codes
  ========  ==============  ==============  ========  =======  =======  =====  ===========

  Offsets are in mV, with the bench's ``review_v8_trim_settled`` figure before the change
  (0a424dc) in brackets. The final codes are one or two higher than before on all but one
  slicer, as the code-16 threshold fell. The step is the mean trim step of the measured
  slicer. The free-clock run costs 14 to 15 CPU seconds a corner, and the whole bench took
  94.5 CPU seconds at tt on 8e708e6 against 92.3 on 0a424dc. The calibration transient
  alone varied from 80 to 105 CPU seconds a corner between runs on the shared machine.

  The threshold depends on the time step. Before the change at tt (seed 1, code 9) the
  one-shot threshold read -1.58, -1.22, -0.88 and -0.86 mV at step limits of 2, 1, 0.5 and
  0.25 ps, and the running one -6.22, -4.97 and -4.72 mV at 2, 1 and 0.5 ps (24 ns run-in),
  so the shift was -3.84 mV at 0.5 ps against -4.64 mV at 2 ps. After the change (code 10)
  the shift was +0.04 mV at 0.5 ps and +0.11 mV at 2 ps, as the mean of the two running
  thresholds. The one-shot thresholds of ``slicer_offset``, with their 2 ps limit, thus
  carry about 0.3 to 0.7 mV of step error at tt, which was not pursued.
- **Long-route reference after the kickback cancel.** ``lane_long`` at tt (``signoff sim
  signoff/lane.toml lane_long --corner tt -j 1`` on 1f05fac, schematic) carried 128 bits
  without an error in all three cases, but ``review_s2_reference`` read -4.29 mV against
  3 mV (-1.50 mV on 0a424dc), and the split cases -4.05 and -4.96 mV against 5 mV (-1.03
  and -0.35 mV). The long route's energy was 0.2462 pJ/b against 0.2460 (slicers 1.51
  against 1.38 fJ/b), and the clock excess that the lane prints rose from 141.89 to
  144.85 ps with the added clock load.

  The row reads the lane's vref, averaged over the read window, less the midpoint of its
  steady bits. The scan sets the decision threshold, which is vref plus the slicer's
  trimmed offset, so vref also carries that offset. The offset calibration keeps the
  highest code whose threshold lies below the input, and with a trim step of about 4.6 mV
  the trimmed offset lies between -4.6 and 0 mV. Before the cancel both slicers trained to
  -2.99 mV. On 1f05fac both kept code 16 at +0.09 mV, so vref fell by about 3 mV (code 13
  against 16).

  We split the figure on the tree before the mend (``signoff sim signoff/lane.toml
  lane_long --corner tt -j 3`` on 8ac274e, schematic, and ``python3 -m benches.train`` on
  each run's parameter set, model). That tree trains the even slicer to code 15
  (-4.52 mV) and the odd one to 16 (+0.09 mV) in all three cases, and every case passed.
  The parts, in mV, add up to the row:

  ===========================================  ======  =============  =============
  part                                         tt      far die slow   far die fast
  ===========================================  ======  =============  =============
  balance of the scan, less the DC midpoint    -2.72   -2.22          -2.70
  mean trimmed offset, taken off               +2.22   +2.42          +2.23
  vref in the window, less the trained value   -0.91   -0.72          -0.95
  DC midpoint, less the lane's steady one      -0.05   -0.36          +0.24
  ``reference_offset_mv``                      -1.46   -0.88          -1.18
  ===========================================  ======  =============  =============

  The first two lines come from the model and its training, the DC midpoint being the mean
  of the steady levels that the block benches give. With the slicer offsets replaced by a
  ramp of 0.5 mV a code the balance read -2.59, -2.10 and -3.51 mV, so it does not come
  from the trim steps. The lane's slicer thresholds were not measured in the lane.

  The vref line is the start-up of the filter (Receiver front end). vref fell by 1.0 mV
  within 2 ns of the start, while the pads were still below their average, and the clock
  bench's pads, ramped and started as in the lane, account for 0.92 mV of it. The lane
  bench now starts vref above its operating point by exactly that charge, from the clock
  bench's pad waveform of the same run and the filter's pad resistors, capacitor and time
  constant at the run's rscale and cscale. On silicon the training alone lasts
  microseconds, so the filter has settled before any bit is judged. The row then read
  -0.66 mV at tt and the split cases -0.12 and -0.34 mV, each with 128 bits and no error,
  with the same codes (same command on 72c8aff, schematic), and vref in the window
  sat -0.11, +0.08 and -0.15 mV from its trained value. ``lane_short`` at tt
  (``signoff sim signoff/lane.toml lane_short --corner tt -j 1`` on 72c8aff, schematic)
  kept every row, its reference at -1.28, -1.11 and -1.32 mV against -2.65, -2.71 and
  -2.48 mV on 1f05fac. Its vref starts 1.37 to 1.76 mV above the operating point and still
  sits 0.44 to 0.68 mV below its trained value in the window.

  At ss_hot (``--corner ss_hot -j 1`` of both benches on 72c8aff, schematic) every case
  carried 128 bits without an error. The long route read -2.47 mV, and 0.11 and -2.84 mV
  in the split cases (their rows are held at tt only), the short route -0.21, 1.19 and
  1.43 mV. On the long route vref sat -0.16 to +0.01 mV from its trained value, the
  balance lay 0.60 to 2.93 mV below the DC midpoint, and the lane's steady midpoint sat
  0.85 to 1.72 mV above the DC one, which is what brings the plain case near -2.5 mV.

  At ss_cold and ff_cold (same commands, the long route at ss_cold on 72c8aff and the
  rest on c7bf6f1, whose bench differs only in comments, schematic) every case also
  carried 128 bits without an error. The long route read -2.30, -1.14 and -0.51 mV at ss_cold and
  -1.20, -1.25 and -2.15 mV at ff_cold (plain, far die slow, far die fast), with vref
  within 0.26 mV of its trained value. The short route read 1.27, 1.33 and 3.63 mV at
  ss_cold and -4.98, -4.07 and -5.04 mV at ff_cold. At ff_cold it trains code 0, the
  lane's steady midpoint sits 2.57 to 2.68 mV above the DC one and vref 0.71 to 0.89 mV
  below its trained value, so the fast-far case lies outside the 5 mV that its row holds
  at tt.

  Two parts remain and are not mended:

  - The balance lies 2.1 to 3.5 mV below the DC midpoint, and the row holds because the
    trimmed offsets lift vref by 0 to 4.6 mV. With both slicers on a code just above zero,
    as on 1f05fac, the tt row would read about -2.8 mV with the start mended (from the
    parts above, not run).
  - The clock bench reads the pads' average (157.44 mV at tt) at edges 9 and 10, while its
    pads still rise by about 0.4 mV a period. In the lane they average 160.4 to 162.1 mV a
    ck8 period from 3.6 ns on, and the slicers' net current into vref went from about
    -250 nA at 1 to 2 ns to +140 nA at 8 to 9 ns (scratch copy of the tt deck with the pads
    and the filter's resistor currents probed). vref thus rises by 0.4 to 0.5 mV over the
    last 6 ns of the run, and its value settled under the running clock is not known. The
    pads alone would put it about 3.4 mV above the model's table.

  The parameter sets in ``tests/cases`` were made with the former slicer and were not
  regenerated.
- **Comparisons in the control language.** The first ``slicer_latch`` run reported 32 false
  hold failures, because ngspice reads ``let decision = vp > vn`` as output redirection and
  a settled -0.15 mV matched the -1 failure marker. The deck compares with ``gt`` and
  ``lt`` and marks a failed measure with -9.
- **Dynamic latches with no DC path.** The keeperless demux and divider latches failed the
  operating point at ss_cold. A 100 Mohm bleed to ground on each storage node fixed it, and
  a held high level drops by about 5 mV in 250 ps.
- **Trim DAC start with doubled loads.** With the first trim DAC the short lane read 62 of
  128 wrong at ss_cold with doubled loads. Both slicers decided correctly, but a 1, carried
  by the reference side alone, took 56 ps to reach half supply (a 0 took 18 ps), because
  the DAC's mirrors behind 3.2 and 12.8 Mohm needed about 20 ns from the ``uic`` start and
  ``trim_out`` sat 36 to 47 mV above vref. A 20 ns pre-roll cleared ss_cold but cost about
  2.4 CPU seconds a bit and still left 2 errors at ss_hot. The lane now starts the front
  end at its operating point, and the slicer carries the rebuilt DAC.

- **Errors with doubled loads at ss_cold.** The long route read 10 and the short route 9 of
  128 wrong at codes 34 and 84, every one a 1 read as 0 on q0 or q4 (whole run on c94a6a3).
  q0 and q4 come from the early-bit flop of the odd 4 GHz demux, whose master closes 20.4
  to 21.3 ps after ck4 falls, 52.6 to 55.2 ps after the ckd fall that starts the next odd
  decision. That decision reaches q_odd 37.0 to 39.8 ps after the same edge for a 0, so a
  new 0 replaced a held 1 (a new 1 passes the NMOS only weakly, so no 0 was read as 1).
  The divider's rvt stages take 52 of the 80 to 86 ps from ckd to ck4 there, against 27 of
  46 to 49 ps at tt, and ckd is low for 71.8 of 125 ps. Moving ck4 earlier cleared the lanes
  but broke ``review_r1_hold`` at every corner, because the even phase needs the late
  capture. The odd decision now passes four minimum rvt inverters (``rx_hold_delay``)
  before the demux, which slow with the divider's own stages. The long route at ss_cold
  with doubled loads then reads 0 of 128 (``signoff sim signoff/lane.toml lane_long
  --corner ss_cold --at wire_scale=2``, schematic). In scratch decks two of those inverters
  gave a 31.6 ps hold and 82.3 ps setup margin at tt (13.3 and 96.4 ps before) for
  0.07 fJ/b. ``slicer_latch`` clocks its one slicer on ck8b and never checks the odd phase,
  so only the lanes cover this path.

- **Late even decision at ff with slow passives.** ``slicer_latch`` lost one decision at
  the crossing ff_cold_slow_rc (ff, 0.735 V, 0 C, passives at +15% and +10%), run with
  ``signoff sim`` on the configuration that ``make crossed-corners`` writes (schematic).
  The untrimmed long-route slicer's threshold sits near +5 mV there, so a +5 mV input
  (decision 17) took 29.4 ps to decide and reached q 43.9 ps after its clock edge. The
  4 GHz demux's early-bit master closes 46.4 ps after that edge at ff (ckp at half
  supply), so the 1 was missed and q0 delivered the 0 before it. At ff_cold the bench's
  slowest decision reached q after 32.2 ps, so no locked corner showed the race. With the
  slicers' clock delayed in a scratch copy of the bench at ff_cold, every decision was
  delivered at 4 ps of delay and one was lost at 8 ps.

  Every rx_demux2 now clocks its flops through four minimum rvt inverters, and
  ``rx_hold_delay`` grows from four to eight of the same inverters, so the odd phase keeps
  its margins. Scratch copies of the bench gave these results (schematic, plain loads
  unless stated):

  - The master now closes 64.7 ps after the clock edge at ff_cold (46.3 ps before), 83.1 ps
    at tt (58.9), 105.5 ps at ss_cold (74.1) and 113.9 ps at ss_hot (80.4).
  - With the slicers' clock delayed at ff_cold, every decision was delivered up to 24 ps of
    delay, and the first was lost at 28 ps.
  - At ff_cold_slow_rc with the input raised by 8 uV, decision 17 decided 1 after 36.7 ps,
    reached q at 51.2 ps and was delivered.
  - An odd-phase copy (slicer on ck8, pattern 62.5 ps later, ``rx_hold_delay`` behind the
    latch) lost exactly the same decisions before and after the change over slicer-clock
    shifts of -40 to +40 ps at ff_cold and -60 to +30 ps at ss_cold with doubled loads.
  - At ss_hot with doubled loads, the even phase's hold margin (slicers' clock advanced)
    now lies between 10 and 20 ps, where it was above 30 ps.
  - The demux outputs change 44 to 77 ps after the ck2 rise from ff_cold to ss_hot, where
    they changed after 26 to 43 ps.

  ``signoff sim`` of ``slicer_latch`` at the four locked corners and the six crossings
  reads 32 cases and no hold failure at each (schematic). The untrimmed long-route slicer
  now decides two +5 mV inputs against their sign at ss_hot, where it decided none before,
  which no row counts. Both lanes, with their split-die cases, ran after this change at the
  six crossings without an error (doc/crossed_corners.rst). The energy of the added
  inverters was not separated.

Clocking and deskew
-------------------

- **Receiver mismatch.** With one-fin input inverters the receiver's own mismatch moved the
  far-tap skew by -3.3 to +1.7 ps over four seeds at tt (scratch). The bias loop holds the
  mean of bp at the input inverter's trip point, so a trip-point offset moves bp's duty by
  about the offset over vdd in half a period. The inputs gave about 2.0 ps sigma, the gain
  stage 1.0 ps and the cross-coupled pair and outputs about 0.4 ps each. The stages are now
  32, 16, 8 and 16 fins, and over 30 seeds the far-tap skew is 0.35 ps sigma and -0.60 ps
  at worst (``clock_skew`` at tt).
- **Bias loop settling.** The loop settled with about 290 ps at tt, so the skew took about
  1.2 ns to come within 0.05 ps, paid on every mismatch seed. With 80 fF and 3.2k it is
  within 0.02 ps 0.35 ns after the ramp, and the loop's corner, near 2 GHz, stays well
  below the clock.
- **Operating point with mid-biased loads.** The receiver bench gave NaN at every node once
  34 deskew inputs hung on the buffers. The bench ramps its supplies from 0 V.
- **Buffer against the spine.** With the estimated spine (150 fF and 80 ohm a phase, 17
  taps) the 4-fin buffer swung the far tap only 0.17 to 0.27 V at tt and the lines stopped
  (16 fins gave 0.16 to 0.37 V). A 32-fin stage into a 128-fin one worked at plain loads,
  but at ss_cold with doubled loads its far tap swung 0.08 to 0.51 V and ckd stopped. In
  scratch copies 48 and 192 fins gave 0.05 to 0.57 V and 64 and 256 fins 0.03 to 0.60 V.
  The buffer is 64 and 256 fins, a fan-out of four from the receiver's 16-fin output.
- **Stand-ins on two taps.** Sixteen dummy deskew inputs on taps 1 to 16 and two groups of
  eight on taps 8 and 9 gave far-tap delays 0.01 ps apart (scratch), so the decks use the
  groups.
- **Divider stages and release.** Stacked rvt delay stages failed the divider's operating
  point at ss_cold and ff_cold, and four single-device stages give the same 50 ps. With
  dynamic latches the second divider started half a period late, because its ck4b stands
  high through reset and its master node floated. A reset pull-up gated by the inverted
  reset and ckb sets that node. The first divider bench also made ck and ckb in phase, and
  ckb now has its own complementary source.
- **First deskew line.** Binary loads of up to 1.9 fF on twelve P2/N2 stages cost up to
  7 ps of high time at code 127 at tt, and at ss_cold a chain of those stages grew its duty
  error from 1.4 to 10.7 ps over four pairs, because a switched RC load does not cancel in
  pairs as a plain capacitor does. P3/N2 stages with at most about 1.5 fF held the drift
  near 0.1 ps a pair. Loads calibrated against code 0 gave steps of -3.8 ps (63 to 64) and
  -2.4 ps (31 to 32), because neighbouring loads add superlinearly, so each bit is
  calibrated against its own major transition. That line stopped toggling at ss_hot from
  code 63, where the code 6 and 5 stages carried about 2.1 fF each.
- **Load devices.** Ideal switched capacitors added 2.4 to 2.5 times more delay at ss_hot
  than at ff_cold (steps near 2.3 ps at ss_hot for 115 ps at ff_cold), and NMOS gate loads
  bring the ratio to about 1.35. One code switch shared by the seven code 6 loads left them
  on when off, because the shared node sat near the average of seven staggered edges
  (39 ps for code 6 instead of about 60), so every load has its own switch. A gate load
  slows the falling edge more, and with P3/N2 stages cko gained 6.9 ps of high time at code
  127 at ss_hot, where P3/N3 stages keep -2.0 to +0.6 ps and P2/N2 stages lost pulses. A
  load node with its switch off failed the operating point at ss_cold (code 67), and a
  10 Mohm bleed to ground fixed it (0.04 ps at most).
- **Deskew bench edges.** At ss_hot the first pulse was swallowed and one code read a whole
  period late, and changing 63 to 64 inside the run moved pulses already in the line by up
  to 82 ps. The bench widens its first pulse, checks every cko edge against its ck edge,
  pairs edges again after every code change and holds codes with five or more changed
  bits for extra periods. A load switched off keeps its node at ground, so the first edge
  after a change is up to 14 ps late (132 against 118.8 ps at code 0, tt), and the benches
  discard one conditioning pulse a code while the logic waits ``SETTLE_WORDS``.
- **Range at ff_cold.** The first line gave 112.8 ps at ff_cold, too little for the coarse
  sweep (Logic). The loads were raised by about 13% and resized bit by bit.
- **Rising and falling delays.** Each bit's loads formed blocks that began on an odd node,
  and a gate load slows a falling node about 2.4 ps more at ss_hot, so cko's high time was
  4.6 ps short (code 43). The line is two halves, the second one node later, so each load
  has a twin crossed by the opposite edge. The lvt input and output stages then added
  +1.1 and -3.3 ps at code 0 and a loaded node into the output stage +1.3 ps at code 127
  (per-node scratch run), so those P devices are ``pmos_slvt`` (-0.6 ps at code 0, ss_hot)
  and the middle node and the node into the output stage carry no load. Code 6 has five
  loads a half (44 fins) instead of six, which frees a twin for each low bit (single loads
  had moved the difference by -0.7 and +0.4 ps).
- **No trim inside the line.** At ss_hot a difference entering the loaded chain grows by
  about 0.05 ps a stage pair for each ps. P4/N3 stages let 5.7 ps reach the output, a P4
  trim between the halves moved code 0 by +1.4 ps but code 127 by +3.3 ps, and P3/N2 in
  the output stage moved every code by about +6.4 ps.
- **Steps after the rebuild.** A lone load adds less per fin than one inside a block, so
  the first resized line stepped 6.75 ps (47 to 48, ss_hot). Sizing against major
  transitions gave -13 ps from 63 to 64, because the low bits' block added 10 to 14% more
  than its loads alone, and 5.8 ps from 95 to 96 with code 5 between code 6 and the low
  bits. Code 6 now sits between code 5 and the low bits. The largest step is 3.19 ps
  (ss_hot, 43 to 44) against the plan's 2.5 ps and the row's 4 ps, two steps are slightly
  negative (-0.21 ps at ff_cold, -0.01 ps at ss_hot), and the falling delay differs from
  the rising one by up to 1.64 ps against the aim of about 1 ps (deskew bench). The two
  lines of a bit draw about 1.3 fJ/b more at tt.

Divider reset
~~~~~~~~~~~~~

The logic releases each bit's reset from its 1 GHz domain at any phase of the deskewed
clock, and a release 21 ps or less before a ckd fall stopped ck2o in the fast-far split case
(Lane benches and cost, Reset release). ``rx_reset_retime`` now sits between the bit's
``rst`` and both dividers (design review X2). It sets the dividers' reset at once when
``rst`` rises, and releases it shortly after the second rising edge of ckd that finds
``rst`` low, early in ckd's high half, where the divider takes a release without a race.
Its two flops are static latches set by ``rst``, so a release that lands on a sampling
edge has a whole period to resolve before it reaches the dividers. The retimer also
inverts ckd locally (``ckdb``), and the first divider takes ckd and ``ckdb``, never
``ckbd``, because the bit's two lines differ by up to 11.7 ps under mismatch at equal
codes. The retimer holds 45 devices. ``rx_clock_balance`` puts a copy of the gates that the
retimer and the first divider hang on ckd onto ``ckbd`` (7 devices, 8 gate fins), so the two
slicer clocks carry the same load.

``divider_phase`` releases sixteen pairs of bits at sixteen phases over one ck8 period in
one transient. The two bits of a pair start with their dividers in opposite states, share
one release and are judged on every ck4 and ck2o edge over the last 0.55 ns of the run. The
bench takes the retimer and divider instances from ``rx_bit`` itself. The deck carries the
bit's other line (``ckbd``) on time, 12 ps early and 12 ps late, and the steps take the
three in turn, so steps 0, 3, ..., 15 sit on the line on time (6 pairs), steps 1, 4, ..., 13
on the early line (5 pairs) and steps 2, 5, ..., 14 on the late one (5 pairs). Every release
phase is run once, and every offset over the whole period at a third of the phases. The
earlier form ran the whole sweep once for each offset (48 pairs in three transients), and
the three gave the same edges within 0.06 ps, since nothing in the dividers' path is wired
to ``ckbd``. ``review_x2_divider_cases`` now asks for 16 pairs, one for each release step,
because the three offsets share the steps. The sweep takes the lane's looser tolerances (``reltol=2e-3 trtol=14``), and its timeline is 75 ps shorter.
All runs are schematic, with ``signoff sim signoff/lane.toml divider_phase --corner C`` on
6296046.

=======  ===================  ===========  ===================================  ===========
corner   pairs judged/failed  worst phase  retimed release after the ckd rise   CPU seconds
=======  ===================  ===========  ===================================  ===========
tt       16 / 0               0 ps         20.08 to 20.81 ps                    141
ss_hot   16 / 0               0 ps         26.49 to 27.29 ps                    167
ss_cold  16 / 0               0 ps         24.72 to 25.52 ps                    240
ff_cold  16 / 0               0 ps         16.34 to 17.04 ps                    150
=======  ===================  ===========  ===================================  ===========

The three-transient sweep cost 356, 396, 673 and 394 CPU seconds at tt, ss_hot, ss_cold and
ff_cold (ss_cold on a loaded machine, runs on 42c84e2 and 75e6eea), so the one transient
takes 36 to 42% of it. All four were run while the machine carried about seven other jobs on
eight cores. The single transient is still above the aim of about 90 CPU seconds
(``divider_phase_cost`` in ``signoff/pending``). Its operating point needs dynamic gmin
stepping over the whole deck, and about 36 s passed at ss_hot before the transient began.

- **Step limit of the divider decks.** With a 5 ps step limit the sweep took a third less
  CPU and moved no pair's figures by more than 0.2 ps at tt, but the deck with ``ckbd``
  12 ps early stopped on a time step too small inside a kit inverter of the clock driver.
  3 ps, 5 ps with Gear and 5 ps with the lane's looser tolerances stopped the same way,
  while 4 ps ran and 8 ps with Gear ran no faster, so every divider deck keeps 2 ps.
- **Operating point of the sweep.** Every pair sits in the same state at time 0, so we
  seeded the sweep's operating point with the node voltages of one pair, taken from the
  initial transient solution of a one-pair deck and set on every pair as ``.nodeset``
  lines. The sweep still fell back to gmin stepping, and its transient began about 55 s
  after the start at tt instead of about 36 s, so the seed was dropped (scratch run, not
  committed).
- **Read window after a late clock.** The lane bench had timed its release 27 ps before a
  trained ckd fall. It now releases ``rst`` at 0.345 ns, from no trained figure. The
  retimer waits for two rising edges of ckd, and at ss_cold with the receiving die slow
  (vdd 0.665 V, rscale 1.15) ckd first ran at 0.55 ns, so the dividers started at 0.79 ns
  and the stale first ck2o fall came at 1.293 ns, 7 ps before the read window of 1.3 ns
  (``lane_long`` at ss_cold on 42c84e2, no bit error). At tt the stale fall came at 1.15
  to 1.20 ns on both routes. Every run now opens its read window at 1.8 ns and simulates
  157 bits, with its patterns a word earlier in their sequences, so the window holds the
  same bits. This is the timing that runs with doubled wire loads already had, and they
  now release at 0.345 ns too, since the retimer waits for their late clock. The lanes
  cost 8 bits more (about 5% of their CPU time).

- **Load on ckd against ckbd.** The retimer's local inverter and output pass gate and the
  first divider put 8 gate fins on ckd and none on ``ckbd``, where the divider alone had
  put 2 and 3. ``clock_skew`` then read -1.44, -1.75, -1.62 and -1.31 ps at tt, ss_hot,
  ss_cold and ff_cold against 0.22 to 0.48 ps before, with 0.25 ps left under
  ``review_v4_skew`` at ss_hot, and -10.15 ps worst of 30 seeds at tt against -8.71 ps
  (``signoff sim signoff/lane.toml clock_skew --corner C`` on 75e6eea, schematic). The
  model bench's long timing margin at tt read 0.172 UI, against 0.180 UI in the run on
  3225a17. ``rx_clock_balance`` now copies those gates onto ``ckbd``: a 2-fin inverter
  with a 1-fin inverter behind it, as the retimer's local clock, a 2-fin NMOS with source
  and drain high, as the retimer's output pass gate, whose nodes rest high after release,
  and a 1-fin NMOS and PMOS on the rails, as the divider's pass gates. Both lines then
  carry 27 gate fins. ``clock_skew`` reads 0.386, 0.292, 0.377 and 0.500 ps at tt, ss_hot,
  ss_cold and ff_cold, and -8.76 ps worst of 30 seeds at tt with 3.47 ps sigma (same
  command on 6296046, schematic, clock_skew's own copy of the loads). Each bit's copy
  draws about 0.44 fJ a ck8 period at tt, its own supply and the extra charge of an INVx4
  driving it (a scratch deck, not a bench), about 0.23 fJ/b over the lane's 17 bits.
  In ``lane_long`` at tt the dividers, hold delay, demux and the copy draw 3.14 fJ/b
  against 2.99 fJ/b on 75e6eea, and the lane run's budget figure for the long timing
  margin reads 0.185 UI (the model bench read 0.172 UI on 75e6eea and was not run again).

With the retimer and the later window ``lane_long`` and ``lane_short`` read 0 of 128 bits
at tt, ss_hot, ss_cold and ff_cold, each with both split-die cases, and every row that
they print at a corner that names it was met (``signoff sim signoff/lane.toml lane_long``
and ``lane_short --corner C`` on 75e6eea, schematic). The stale ck2o fall came at 1.06 to
1.29 ns, at least 0.5 ns before the window. Against the same runs with the 1.3 ns window
on 42c84e2 (tt both routes, ss_hot and ss_cold long) no eye height moved by more than
0.13 mV, no reference offset by more than 0.08 mV and no model sampling error by more than
0.08 ps. The lane holds 1,198 devices, 45 more than before, and its dividers, hold delay
and demux draw 2.99 fJ/b (long, tt).

With the copy on ``ckbd`` ``lane_long`` and ``lane_short`` read 0 of 128 bits at tt in the
plain case and both split-die cases, and every row that they print at tt was met (16 long,
17 short; ``signoff sim signoff/lane.toml lane_long`` and ``lane_short --corner tt -j 1``
on 6296046, schematic). The lane holds 1,209 devices. The long eye height is 162.02 mV and
the long reference offset -2.32 mV, the short split cases read their references -2.66 and
-2.53 mV from the steady bits' midpoint, and the lanes took 1.37 (long) and 1.17 (short)
CPU seconds a bit. The lanes were not run at the other corners.

Code changes
~~~~~~~~~~~~

A code change of the deskew line switches many loads at once and sends short phases to the
dividers (design review X5). ``divider_code_change`` drives a running ``clk_deskew`` line,
loaded as in ``rx_bit`` with the odd slicer's StrongARM core, the retimer and both
dividers, through four code changes, while a reference line with the same loads holds the
new code. Both bits are reset together before each change and again about 1.1 ns after it,
as the logic is to do inside the slot's settling wait. The table gives the shortest ckd
phase after each change, the first divider's slips (a ckd crossing with no ck4 edge one
divider delay later, or a ck4 edge without one) and the test bit's state against the
reference bit before and after the second reset. Runs are schematic, with ``signoff sim
signoff/lane.toml divider_code_change --corner C`` on 42c84e2 (about 75 CPU seconds each).

========  =================  ===============  ==================  ====================
change    shortest phase     slips, no reset  in phase, no reset  in phase after reset
========  =================  ===============  ==================  ====================
127 to 2  20.00 / 18.73 ps   0 / 1            no / yes            yes / yes
127 to 0  22.36 / 19.35 ps   0 / 0            no / no             yes / yes
63 to 0   33.84 / 36.34 ps   0 / 0            yes / no            yes / yes
63 to 64  60.04 / 43.73 ps   0 / 0            yes / yes           yes / yes
========  =================  ===============  ==================  ====================

Figures are ff_cold / ss_hot, and a pair is in phase when its matching ck4 and ck2o edges
lie within 1 ps. After the second reset every pair was within 0.2 ps. Without the reset
the dividers never stopped, but they did not keep their phase. At ss_hot after 127 to 2
the first divider made one ck4 edge for two ckd rises 59 ps apart, the first of them after
a low phase of 18.7 ps. After 127 to 0 and 63 to 0 at ss_hot, and 127 to 2 and 127 to 0 at
ff_cold, the divider followed every crossing of its clock and still ended out of phase
with the reference bit, because the line itself let out an edge more or fewer than the
reference line while its delay changed. So the divider does not come through a code change
in phase without the reset, and the logic must reset the dividers through the retimer
after every code change (not built in the logic yet). A first run with a 5 ps step limit
gave 19.6 to 42.9 ps phases at ss_hot and stopped on a time step too small at ff_cold, so
this deck keeps 2 ps as well.

Open
~~~~

- **Integral nonlinearity** (design review W6, ``review_w6_deskew_inl``). The deskew bench
  gives ``max_inl_steps`` 3.15, 2.59 and 2.49 at ff_cold, ss_hot and ss_cold against half a
  mean step with the present line (schematic). The lvt line before it gave 4.75, 3.60 and
  3.81 there and 4.26 at tt (not run at tt since), and the analysis below was made on it;
  the resize of the present line from the same fit cut the pair terms by about a quarter
  (codes 5 and 6 from 3.19 to 2.33 ps at ss_hot). The lvt line bowed below its end-point
  line by up to 4.3 ps at tt (code 53). Each bit alone adds 0.74, 1.80, 4.05, 8.03, 16.78, 36.80 and
  74.57 ps at tt, 142.75 ps in all, while the range is 152.4 ps. A fit with one weight a bit
  and one term a pair of bits leaves 0.08 ps rms, and the pair terms sit where two bits'
  loads share a node or lie on neighbouring nodes (codes 5 and 6 2.97 ps, 4 and 6 2.22, 3
  and 4 1.54, 2 and 3 1.31, 1 and 6 0.69, 1 and 4 0.42), each close to 2e-3 ps times the
  product of the two loads' fins. Bit weights cannot size a pair term away, and a linear
  program over the fit leaves about half of each, so this placement cannot do better than
  about 3.7 steps at tt. Three attempts in scratch copies of the cell, with the bench's own
  measurement:

  ==========================================  ================================  =====================
  placement                                   INL (steps)                       cost
  ==========================================  ================================  =====================
  an unloaded node between bits, 17 nodes a   pair terms 9.7 to 0.96 ps (tt,    code 0 +25.4 ps, with
  half, 128 devices                           16 codes)                         5 ps left under
                                                                                ``review_v3_clock_excess``
  the same with slvt stage inverters          pair terms 1.21 ps                code 0 +6.3 ps, range
                                                                                108.4 ps at tt
  code[6:3] as fifteen thermometer units      1.35, 1.47 and 1.28 at tt,        code 0 +11.5 ps, a
  behind a 108-device decoder, code[2:0] on   ss_hot and ff_cold after one      108-device decoder,
  one node between unloaded nodes             resizing (19-code subsets)        settling check failed
                                                                                after unit changes
  ==========================================  ================================  =====================

  The units differ by about 5% with their place on shared nodes, the corners move them by
  0.3 to 0.6 steps, and the low-bit node loses 8 to 15% of its weight at high codes. Not
  fixed. The last attempt is the most promising: whole units on whole nodes, a lightly loaded low-bit
  node, and unit sizes set over several rounds.

Sampling skew under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The odd slicer samples on the falling edge of ckd and the even slicer on the falling edge
of ckbd, each through its own line. Without mismatch ``clock_skew`` gives 0.29 to 0.50 ps
at every corner, with the retimer's load on ckd copied onto ckbd (Divider reset). With mismatch the 30-seed run at tt gave -11.68 ps at worst and 4.83 ps
sigma at code 127 with the lvt line (``review_v4_skew_mismatch``, 2 ps), against 0.35 ps
sigma at the far tap, and gives -8.71 ps and 3.45 ps with the slvt stage P devices and
loads of the present line (-8.76 ps and 3.47 ps with the balanced loads) (Clock lost at the far tap with doubled loads). A first run gave 2.2 ps sigma at code 0 and 4.0 ps at code 127, and code 127 was the
worse on 26 of 30 seeds, so the bench runs it alone. The lines' one-fin input inverters
gave about 2 ps sigma at code 0, and a 192-fin buffer stage cut that by only a quarter.
The runs below are scratch copies of the bench at tt. In the group runs only one group
keeps its offsets, so the groups add as variances (4.66 ps against 4.83 ps in all).

=======================================  =======  ===============  ==============
group, both lines                        devices  code 127, sigma  code 64, sigma
=======================================  =======  ===============  ==============
input inverters and buffer inputs        8        1.41 ps          1.34 ps
stage PMOS (3 fins)                      52       2.35 ps          1.56 ps
stage NMOS (3 fins)                      52       3.75 ps          2.79 ps
gate loads (4 to 44 fins)                56       0.17 ps          0.14 ps
code switches (1 to 3 fins)              56       0.11 ps          0.10 ps
output stages and buffer outputs         8        0.35 ps          not run
=======================================  =======  ===============  ==============

The offsets move the current of the 3-fin stages that charge the loaded nodes, so their
share grows with the loaded delay. Each group's sigma falls as the root of its fins, and
the worst of 30 seeds is 2.2 to 2.6 times the sigma, so 2 ps would need about 50 times the
stage, load and switch fins, about 1 pJ/b. Three sizing attempts (energy of a bit's two
lines and a sixteenth of the buffers at code 63, range and steps from scratch sweeps):

====================================  ===========  =======  ===========  =============  ====================
line                                  worst of 30  sigma    energy       ff_cold range  step, ss_hot/ss_cold
====================================  ===========  =======  ===========  =============  ====================
lvt line, 1-fin inputs, P3/N3 stages  -11.68 ps    4.83 ps  26.08 fJ/b   132.29 ps      3.14, 3.19 ps
1: input inverters 4/4 fins           -9.98 ps     4.52 ps  +0.29 fJ/b   132.05 ps      3.12, 3.55 ps
2: stages, loads, switches doubled    -9.38 ps     3.65 ps  +16.65 fJ/b  137.68 ps      3.06, 2.81 ps
3: inputs 4/4, stage NMOS 6 fins      -5.89 ps     2.66 ps  +3.41 fJ/b   79.85 ps       1.90, 1.91 ps
present: slvt P and loads, 6-fin sw.  -8.71 ps     3.45 ps  +0.47 fJ/b   133.59 ps      2.58, 2.40 ps
====================================  ===========  =======  ===========  =============  ====================

Attempt 2 confirms the scaling but is far over the 5 fJ/b allowance and steps back 0.27 ps
from 63 to 64 at ss_hot. Attempt 3 spans only 79.85 ps at ff_cold, far below the 112.8 ps
that was already too short for the sweep, and loads raised to win the range back would
lengthen the skew with it (not tried). None was committed. The fix that fits is a separate
code for each line, trained on its own slicer's errors, which the slice architecture now
carries (section Data path of one bit, design review W4). It is not built.

Clock lost at the far tap with doubled loads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss_hot with every wire load doubled only 1 of 3 falling edges left the deskew line at
code 127 with equal P and N fins in the buffer's output stage, so neither lane gave a figure
there. We probed scratch
copies of the short route's clock deck of the run on c94a6a3 at ss_hot and ss_cold with
doubled loads and at ss_hot with plain loads (low time below vdd/2 in a 125 ps period).

- The receiver and the buffer's first stage swing rail to rail within 1 ps of an even duty
  at all three.
- The buffer's output stage has equal P and N fins, and the P is weaker, so it rises about
  5.5 ps slower than it falls. The spine (92 ohm and 300 fF a phase there) does not settle
  in half a period, and the far tap swings 0.041 to 0.583 V, low for 68.3 ps.
- The line's loaded stages have 16 to 19 ps edges, and a short phase loses more at every
  stage. At code 64 the far tap's short phase of 56.7 ps is 44.0 ps at the middle node and
  24.5 ps at ckd, and at codes 100 and 127 the pulse is gone by node s21. At ss_cold with
  doubled loads ckd keeps only 37.5 ps of high time at code 127, and at ss_hot with plain
  loads 47.4 ps.

Three changes were tried in scratch copies at ss_hot with doubled loads. The replay column
counts the falling edges that leave the line at code 127 when the bench's line deck replays
that far tap, and the energies are a period at code 64 (buffers with spines, and the bit's
two lines).

=====================  =========================  =======================  =======  ========  ============
change                 far tap                    ckd low at 64, 100, 127  replay   buffers   deskew lines
=====================  =========================  =======================  =======  ========  ============
none                   0.041 to 0.583 V, 68.3 ps  100.5 ps, flat, flat     1 of 3   258.5 fJ  35.9 fJ
buffer P 352, N 256    0.049 to 0.616 V, 61.2 ps  68.0, 70.3, 70.1 ps      3 of 3   275.7 fJ  37.2 fJ
buffer 128 into 512    0.017 to 0.630 V, 67.0 ps  83.0 ps, flat, flat      not run  328.1 fJ  36.7 fJ
line input N 2 fins    0.041 to 0.583 V, 68.3 ps  63.9, 62.8, 61.4 ps      3 of 3   258.5 fJ  37.3 fJ
=====================  =========================  =======================  =======  ========  ============

The ratio change is now in the design. The output stage has 352 P fins against 256 N
fins and the first stage 88 P and 64 N, a quarter of each output device, so it keeps its
own rise and fall matched into 608 gate fins. With the old buffer ``clock_skew`` at ss_hot
with doubled loads stops with no falling edge of ckd between 3988.2 and 4238.2 ps, and with
the new one the skew there was 0.39 ps with line delays of 209.7 to 376.0 ps. At the locked
corners the skew was 0.219, 0.194, 0.203 and 0.289 ps at tt, ss_hot, ss_cold and ff_cold
(``signoff sim signoff/lane.toml clock_skew --corner C``, schematic, lvt deskew line). The
buffers with their spines draw 204.2 fJ a period at tt against 195.2 fJ (about 0.28 fJ/b
more), and the model bench's clock excess at tt was 146.96 ps against 146.5 ps. The planted
first-stage fault (22 and 16 fins) gave 157.15 ps against the row's 152 ps. With the slvt
deskew line the clock excess is 141.89 ps and the same fault gives 152.16 ps (fault run of
the whole run on 6e4a5a9), so the fault still fails its row, but by only 0.16 ps. The patch
was left as it is. With the divider reset retimer the first divider no longer loads
``ckbd``, the long route's clock excess at tt came to 141.53 ps (block benches of
``lane_long`` at tt on 75e6eea) and the planted fault gave 151.81 ps, inside the row, so the
fault run would have passed its row. The patch now draws the first stage at 11 and 8 fins,
a thirty-second of each output device, and gives 158.34 ps (``signoff sim`` of ``model`` at
tt on a copy of 75e6eea with the patch applied, schematic).

With the new buffer both lanes still stop in the block benches' deskew sweep at ss_hot with
doubled loads, and the line is the cause. We replayed each route's far tap (0.047 to 0.608 V
on the long route, high for 59.9 of 125 ps at vdd/2) with five pulses in 1.1 ns slots
(scratch). The rising delay exceeds the falling one by about 3 ps at code 0 and by 21 to
33 ps at codes 100 to 127, so cko's high time falls from 56.7 ps at code 0 to 25.7 ps at
code 116, and a narrower high phase lets the next falling edge out early. The long route's
settled delays at codes 100 to 124 in steps of four and at 127 are 330.47, 339.63, 341.89,
344.52, 342.48, 359.29, 359.72 and 360.27 ps, a fall of 2.04 ps from 112 to 116. On the
short route the high phase shrinks to 11.1 ps at code 112 and vanishes beyond it, and at
codes 112, 116, 124 and 127 only two or three of five pulses leave, in a 1.5 ns slot too,
while code 120 passes with 31.0 ps. With four or five pulses the long table still falls.
Two single-device changes at the line input, replayed on the same taps, did worse: a 2-fin
input N lost a pulse at code 64 (short) and 112 (long), and a 2-fin input P let only 1 of 3
edges out at code 127 on both routes.

A scratch replay of the short route's far tap (high for 59.2 ps) at code 112 with every
node probed showed the cause. The short high phase lost 1 to 2 ps at each loaded node of
the first half and 3 to 10 ps a node pair in the second, down to 19.8 ps at s25, and the
odd loaded nodes s17 to s23 peaked at 0.601 to 0.487 V before they fell again. A node
still short of the rail lets its next edge out early, so a phase shrinks faster the
shorter it gets. The node behind each three-fin code switch bounced by about 0.1 V, so the
switch's resistance sat in series with the top of every rising edge, where the stage P is
in triode. The attempts below are scratch replays of both far taps at eight codes with
three pulses a code (loads scaled by s to keep the range; range and code-0 delay from the
deskew bench's end decks; "low at 116" is cko's third low phase at code 116 against
65.8 ps at the input).

==========================================  =============  ==========  ===========================  =====================  =========================================
change                                      ff_cold range  code 0, tt  fall less rise, 127, ss_hot  short tap, low at 116  long tap, low at 116
==========================================  =============  ==========  ===========================  =====================  =========================================
none                                        132.66 ps      121.22 ps   0.24 ps                      lost at 116, 124, 127  falls 344.84 to 343.48 ps from 112 to 116
slvt stage P, s 1.12                        131.81 ps      113.42 ps   2.84 ps                      84.7 ps                80.5 ps
stage P 4 fins, s 1.14                      132.75 ps      117.65 ps   3.53 ps                      85.8 ps                81.2 ps
slvt stage P and N, s 1.28                  130.90 ps      106.25 ps   0.88 ps                      lost at 100 to 127     lost at 116 and 127
slvt loads                                  145.16 ps      121.93 ps   0.24 ps                      lost at 100 to 127     lost at 100 to 127
slvt stage P 4 fins, s 1.2                  123.54 ps      110.38 ps   5.28 ps                      73.9 ps                71.5 ps
slvt stage P and loads, s 1.03              133.07 ps      113.81 ps   2.31 ps                      81.8 ps                78.3 ps
switches doubled                            149.31 ps      123.96 ps   -0.06 ps                     88.1 ps                83.4 ps
slvt P and loads, switches doubled, s 0.88  133.40 ps      116.00 ps   0.79 ps                      71.6 ps                70.3 ps
the same with switches tripled, s 0.85      129.16 ps      118.18 ps   0.59 ps                      70.3 ps                69.1 ps
==========================================  =============  ==========  ===========================  =====================  =========================================

A second series changed the switch or the load instead (scratch replays of the long tap at
code 116 with eight periods a code, ss_hot, doubled loads). It showed the same cause from
the switch node, which rose by 0.09 V on a rising edge, fell by 0.10 to 0.14 V on a
falling one and took about 40 ps to recover.

=======================================  ================================  ============  ===================================
change                                   rise less fall, cko high          code 0 at tt  other
=======================================  ================================  ============  ===================================
none                                     34.3 ps, 25.6 ps                  117.8 ps      196 devices
lvt switches, 6 fins on large loads      18.8 ps, 41.1 ps                  120.4 ps      range 166.9 ps at tt
lvt switches, 12 fins                    15.0 ps, 44.9 ps                  not run
slvt 3-fin switches, no bleed resistors  29.1 ps, 30.8 ps                  117.4 ps      168 devices
load on a code complement, no switch     not run                           194.1 ps      range 101.6 ps at tt
NMOS and PMOS halves a load              16.4 ps, 43.5 ps                  133.4 ps      322 devices
slvt 6-fin switches, no bleed resistors  10.7 to 11.7 ps, 47.5 to 49.6 ps  120.1 ps      168 devices, clock excess 149.02 ps
=======================================  ================================  ============  ===================================

The last row also carries both lanes at ss_hot with doubled loads, but its model timing
margin at tt is 0.168 UI against 0.198 UI for the line kept, whose clock excess, steps,
integral nonlinearity and mismatch are also smaller. One resize of that series (codes 6 and 5
at 40 and 34 fins, 155 ps of range at tt) trained no deskew window on 14 of 17 bits at tt,
while the same tables shifted by 1.5 ps either way trained. The present line later lost
windows the same way at other shifts, through the deskew search's coarse rules (Logic, No
deskew window near the range ends). The scratch line was not run again after the fix.

A stronger P shortens the tail but unbalances the rising and falling delays beyond what the
twins cancel, and an slvt N needs more load fins for the range, which undoes the gain. The
line now has slvt stage P devices, slvt gate loads and six-fin switches on every large load.
The first resize (s 0.88) stepped 4.30 ps from 63 to 64 and fell 0.48 ps from 47 to 48 at
ss_hot, so each bit was sized again from a fit of the deskew bench's delays with one weight
a bit and one term a pair of bits, with one twin a fin larger where a bit needed half a fin.
The device count is unchanged (196). The deskew bench gives 133.59 ps of range at ff_cold,
largest steps of 2.58 and 2.40 ps at ss_hot and ss_cold, no decrease at any of its three
corners and rising and falling delays within 1.08 ps (``signoff sim signoff/lane.toml deskew
--corner C``, schematic). ``clock_skew`` gives 0.289, 0.220, 0.296 and 0.480 ps at tt,
ss_hot, ss_cold and ff_cold, the line is 5.5 ps faster at code 0 (tt), and the model bench's
clock excess at tt is 141.89 ps against 146.97 ps. The two lines draw 0.47 fJ/b more (model
bench, tt).

With doubled loads at ss_hot both lanes then passed the block benches and finished, but
read 2 and 1 wrong bits (long, short), all in the first two words. At that corner ckd runs
periodically only from about 0.88 ns, and the reset, released at 0.53 ns inside a 221 ps
high phase of ckd, left the first ck2o fall after ``RX_VALID`` on a stale word. Scratch
copies of both lane decks with the release 500 ps later read no error in the 120 bits
after 1.8 ns. The lane bench now releases the reset a word later in runs with doubled
loads, and simulates a word more (Lane benches and cost). Both lanes then read 0 of 128 at
tt, ss_hot and ss_cold with doubled loads (``make wire-loads PLAIN=build/signoff/lane``,
``doc/wire_loads.rst``, schematic). At ss_hot with doubled loads the model's sampling point
lies 4.51 ps (long) and 4.21 ps (short) from the lane's, beyond the 4 ps that the plain-load
rows allow; no row applies to the doubled loads, and this was not analysed.

Model
-----

- **Block bench starts.** The lane's ck8b source started low for 57.5 ps, which put a false 1
  on d between 88 and 146 ps and moved the long baseline by 2.3 mV, so the block benches
  start ck8b high. At ss_hot the final mux's dynamic latches came out of the operating point
  holding a 1 (pad at 300 mV instead of 34 mV), so the data bench sets their storage nodes
  with ``.ic`` and checks the baseline. The clock path has no DC solution (the receiver at
  its trip point, singular deskew load nodes, and one ``rshunt`` attempt failed after
  8.5 minutes), so the clock bench starts from zero as the lane does, with the coupling
  nodes at the trip point less the pads' mean.
- **Assist segments do not superpose.** The assist function drives only in the UI after a
  transition, so the short route's isolated 1 summed to 10.9% more than the steady level
  at tt, peak distortion gave 0.25 UI at ss_hot against 0.59 UI in the lane, and the
  model's crossing sat about 30 mV high, so the scan trained the highest code. The model
  adds a rising edge response at every 0-to-1 transition and a falling one at every 1-to-0
  transition, and peak distortion finds the worst pattern with a two-state dynamic
  programme along the bits. Against ``lane_short`` the height and width errors came to 0.7
  to 1.5% and 3.6 to 5.9% at tt, ss_hot and ss_cold (14.1 to 25.0% and 18.2 to 45.1% with
  the isolated 1). The R11 rows read each edge's mean over the last ck8 period of its
  window against the step between the steady levels.
- **Tail of the long window.** Holding each response at the steady level after its window
  put the worst-case eye at 51.4 mV and 0.24 UI at tt against 68.4 mV and 0.47 UI with a
  tail. Each edge carries an exponential tail fitted over the last 0.5 ns of its window
  (1.20 to 1.23 ns on the long route, close to the line's skin branch).
- **Energy from edges.** Supply power does not superpose, because only the pull-ups draw
  it, so the edge estimate put the driver group at 98.3 fJ/b short and 141.0 fJ/b long at
  tt against 72.9 and 164.0 fJ/b in the lanes. The energy rows read the lane's own figure.
- **False steady one at ss_cold.** After the first merge the long edges at ss_cold ended
  5.5% short, the model's 1e-15 eye closed and its eye over the lane's patterns was 37.5%
  too narrow, while the lane was error-free. The levels deck ran the default sparse solver,
  which returned a steady one of 273.64 mV with no current in sections 4 to 11 of the line.
  KLU gives 265.23 mV, and a deck that holds the ones for 9.3 ns settles at 265.22 mV
  (scratch). The levels deck runs KLU, as every transient deck does.
- **Long edges short of the step.** The line's 1.2 ns skin branch keeps the transmit pad
  falling while the edge climbs, and after 11 ck8 periods the long edges ended 1.9 to 2.8%
  short, missing R11. The long route holds each edge for 16 periods (2 ns), which raised
  the ss_cold data run from 37.1 to 47.1 CPU seconds. The bench extrapolates the level the rising
  edge approaches (Aitken's method) and stops if it is more than 1.5% from the levels
  deck's step (the false ss_cold level lay 3.6% away).
- **Fold of the sampling phase.** The model folded each sampling instant at the isolated
  edge's crossing, but the pattern's median crossing comes 3.0 to 3.6 ps earlier on the
  long route (1.9 ps on the short route at tt). A code in that gap sampled the next bit and
  the model read every transition wrong (64 of 127, long split case at tt), so the scan
  ran on the eye's lower edge and trained that case 6.8 mV below the midpoint. The model
  folds at the pattern's median crossing, and the typical sets were made again with it.
- **Clock table from a kit-cell line bench.** The table takes the clock deck's instant at
  code 64 and the line's delay at each code from a line bench, which drove ``clk_deskew``
  with full-swing 10 ps edges, while the far tap swings 0 to 0.658 V with a 16.5 ps fall
  at ss_hot. The table missed the clock deck at the trained code by 3.71 ps (short,
  ss_hot), 18.05 ps (the same with doubled loads) and 2.00 ps (long, ss_cold). The line
  bench replays one recorded period of the far tap with two conditioning periods a code,
  and the table follows the lane's clock within 1.8 ps at every trained code. Each lane
  measures its own line (about 10 CPU seconds), and the model bench measures it once, on
  the long route's tap. A straight line between every fourth code missed by up to 2.96 ps
  (steps of about 0.8, 2.9 and 0.8 ps above each multiple of four at ss_hot), so codes 65
  to 67 are measured too and every group of four adds their steps (1.47 ps at most).

- **Eye centre at the largest opening.** ``model_sampling_short`` read 4.70 ps against 4 ps
  at ff_cold in the whole run on c94a6a3, because the eye centre was the instant of the
  largest opening, which lies 6.25 ps apart in the model and the lane on the flat top there,
  while their open intervals agree (76.75 to 130.50 ps and 77.00 to 130.75 ps). The launch
  grid also came from the first ck8 rise, 2.67 ps before the steady grid, which launched
  the model's victim early against aggressors that stay in bench time. Both eyes are now
  centred on the middle of their open interval at the reference, the model's eye is taken
  at the trained reference, and the launch grid comes from the last ck8 rise. The ff_cold
  short lane then reads 0.61 ps, and the tt short lane 0.82 ps (``signoff sim``, schematic
  against model).
- **Clock crosstalk summed on both sides.** The model took the clock line's worst pull-down
  and push-up together over the clock slope (4.7, 5.6, 5.2 and 4.0 ps at tt, ss_hot, ss_cold
  and ff_cold) off both sides of the timing margin. One instant cannot move both ways at
  once: the even slicer samples after a rising crossing of the receive pair and the odd
  slicer after a falling one, so a push-up moves the even instant earlier and the odd one
  later. The early contour edge now loses only the early shift and the late edge only the
  late shift, each pull at its own worst alignment, for the worse slicer (design review W1).

Drift after training
~~~~~~~~~~~~~~~~~~~~

The receive clock path holds more silicon delay than the data path (design review V3). At
code 0 the clock excess is 141.89 ps at tt and 112.09 to 189.84 ps over the four corners in
the runs below. Training removes the static part at each corner, so what matters afterwards is
how far the sampling point moves against the data when the supply or the temperature
changes while the code is held. The model bench measures this at the trained deskew code
on the long route. The figure is the sampling instant less the data crossing at the slicer
input, both counted from the same transmit clock edge, as the clock excess row takes it at
code 0. It is found at the corner itself, with both dies' supplies 10 mV higher, and at a
temperature 10 C higher. Where the corner sits at the end of the specification's range
(0.665 to 0.735 V, 0 to 105 C) the step goes the other way, so ff_cold runs at 0.725 V and
ss_hot at 95 C, and the figure is still given for a rise.

Each shifted point reruns the block bench's own decks with only the header's ``vdd``,
``.temp`` and the transmitting die's ``vdd_tx`` changed: the clock pad levels, the steady
levels, the slicer's trim levels, offset and aperture, and the clock deck at the anchor
code with its far tap replayed into the deskew line at the anchor and the trained code.
The data crossing comes from the data deck cut off 4 UI after the first launched 1. The
base point takes the corner's own clock deck, slicer and levels, and reruns the line and
the short data deck, so that each drift is a difference of like runs. Both dies move
together, so a split of the two dies' supplies after training is not covered. The offset
and aperture searches stay within 5 mV and 8 ps of the corner's own results, at about the
block bench's resolution.

The figures below are the worse of the two slicers, with later sampling against the data
positive (model bench, long route, ``signoff sim signoff/lane.toml model --corner C -j 1
--out build/sim_model_C`` on 8a6c15f, transistor block benches feeding the model). The even
and odd slicers agree within 0.02 ps except for the supply drift at ss_hot (-3.90 and
-3.63 ps).

=======  =======  ======  ============  ===========  =============  =================  ===========
corner   supply   temp.   per 10 mV     per 10 C     trained code   excess even, odd   drift CPU
=======  =======  ======  ============  ===========  =============  =================  ===========
tt       +10 mV   +10 C   -2.98 ps      +2.07 ps     66             217.25, 279.75 ps  62.2 s
ss_hot   +10 mV   -10 C   -3.90 ps      +1.62 ps     65             277.95, 340.16 ps  73.5 s
ss_cold  +10 mV   +10 C   -3.61 ps      +2.24 ps     35             217.79, 280.32 ps  73.9 s
ff_cold  -10 mV   +10 C   -1.68 ps      +1.64 ps     41             153.21, 215.70 ps  62.6 s
=======  =======  ======  ============  ===========  =============  =================  ===========

In UI the supply drift is -0.048, -0.062, -0.058 and -0.027 UI per 10 mV and the
temperature drift 0.033, 0.026, 0.036 and 0.026 UI per 10 C. A higher supply shortens the
clock path's extra delay, so the point moves early, and heat moves it late. Taken as
linear, which was not run, 30 mV after training moves the point by 8.9 to 11.7 ps at tt and
the slow corners and 40 C by 6.5 to 9.0 ps, against the long route's timing margin of
0.089 to 0.178 UI (5.6 to 11.1 ps) at those corners. The rows ``review_v3_drift_supply`` and
``review_v3_drift_temperature`` record the two figures as stretch rows without a limit,
because the specification sets none. The drift runs add 62 to 74 CPU seconds of ngspice to
the model bench at each corner, against the aim of one minute. With the
``clk_buffer_first_stage`` fault's patch applied to a copy of 5eba75d, the model bench at tt
still ran through its drift runs (-2.80 ps per 10 mV, +1.95 ps per 10 C, trained code 57)
and gave a clock excess of 152.16 ps against the row's 152 ps, as it did before them.

Open
~~~~

- **Long-route timing margin** (``timing_margin_long``). With each side's own shift the
  model bench gives 0.193, 0.095, 0.151 and 0.179 UI at tt, ss_hot, ss_cold and ff_cold
  against 0.2, with 2.0 to 2.8 ps lost on each side and the trained point 0.048 UI early of
  the contour's centre at ss_hot (model, ``signoff sim signoff/lane.toml model --corner
  C``). Earlier the KLU levels and the 2 ns window lifted ss_cold from -0.169 UI, and the
  rebuilt deskew line cost about 0.04 UI at tt. What remains is the neighbours' far-end
  crosstalk: the ss_hot contour is 0.727 UI wide without it and 0.375 UI with it, so even a
  centred point holds only 0.188 UI there. It is to be cancelled in the driver (design
  review W2, W3).

Logic
-----

- **Vertical scan by error type.** The checker's extra flag six bits after a transition
  error always lands on a received 1 (x[n+6] = x[n-1] xor x[n] = 1), so balancing the two
  error types failed. The scan counts received ones against the 64 in 127 of PRBS7.
- **Vertical scan at the trained phase.** Every eye is taller than the trim's plus or minus
  16 mV there, so no code errs. The scan tries codes 0 and 31 first and otherwise moves to
  the crossing just left of the window and balances the ones.
- **Residual offset after calibration.** The search keeps the highest code that still reads
  1, so the offset left lies between minus one step and zero, and the scan pulls the
  reference up by about half a step on average.
- **Deskew centre off by up to 1.9 ps.** At eight words a code each slicer meets only about
  half of the PRBS7 patterns, so rare edge errors were missed. Both edges are refined over
  a long count and the coarse point next to a found edge is counted again. 32 words still
  left the outer bit 1.5 ps off (``even_window``, a PRBS9 neighbour), and 64 words bring
  the worst to 0.6 ps, with the training of 17 bits going from 1.97 to 2.24 us, over the
  2 us stretch aim.
- **No deskew window at ff_cold.** At eight words PRBS7 errs only within about 0.06 UI of the
  crossing, so a window runs from crossing to crossing and needs about 1.95 UI (122 ps).
  The first line's 112.8 ps held one crossing for about a tenth of the phases, and no bit
  trained. The rebuilt line spans about 131 ps, so two complete windows fit at ff_cold,
  but the search still missed them near the ends of the range (No deskew window near the
  range ends, below).
- **Bench window shorter than the logic's count.** The bench's noise-free replay (256 bits)
  covered less than half a PRBS9 period, so a correct code failed ``centring_sweep``. It
  covers twice the bits the logic counts at an edge.
- **Crossing test.** A crossing first needed 16 errors at one coarse point. A narrow crossing
  between two points (14 and 1) rejected 4 of 61 phases on the typical model, and on the
  sets made after the buffer was widened bits with no impairment (bit 13, or 10 and 15)
  had their left crossing near code 34, midway between points reading 14 to 24 errors, so
  noise chose which bits lost their window. The search sums the errors of each gap of
  errored points (code 0 left out), and a gap of 16 or more is a crossing whose worst point
  lies within 16 codes of the window. The split crossings then hold 29 to 53 errors, one on
  a single point 20 to 32, and a lone noise hit adds three (the checker flags a wrong bit
  three times). ``centring_sweep`` and
  ``even_window`` also require that no bit failed. The sum was later dropped with the
  reach rule (next note).
- **No deskew window near the range ends** (``logic_window_shifts``). The ff_cold
  long-route set of the whole run on 90ba92b with both clock tables moved by -7 and -12 ps
  left 8 and 15 bits without a window, and the typical long set moved by -4.5 ps 5 bits,
  each training ending FAILED in state 5 (``python3 -m benches.train``, model). The left
  crossing of the only complete window fell between two coarse points whose counts summed
  to 12 errors (ff_cold) or 15 (tt) against 16, so the window was out of the scan's reach
  and rejected, and the other runs reached code 0 or 127 clean. The clock-shift cases (68
  shifts a set, 1 ps apart) read 17 misses on the old RTL. The search now takes every
  window bounded by errors, those bounded inside the range first, and the scan turns right
  with a mirrored band when its walk reaches code 0. With the sweep still at every fourth
  code one bit at -15 ps (ff_cold) kept no window, because its right crossing, about three
  codes wide, fell between codes 84 and 88, both clean. The sweep now takes every second
  code, both cases read no miss (``signoff sim signoff/lane.toml logic``), and the typical
  long training takes 4.18 against 3.55 us. The unshifted ff_cold set trains code 41, one
  UI earlier than 100, at the same model timing margin (0.171 UI at both, ``python3 -m
  model.pda``), and ``lane_long`` at ff_cold read 0 of 128 errors at code 41 (schematic).
- **Off centre over one UI on every set** (design review X1). ``make training-shifts
  STEP=1 JOBS=3`` on 22c45d6 trained the RTL on the model at 63 shifts of both clock tables
  (-31 to +31 ps) on 15 sets: the three committed sets, the model bench's long sets at the
  four corners, the block benches' short sets at the four corners and both routes of the two
  split-die cases. All 945 trainings linked, no bit lost its window and none was repaired.
  At 102 shifts at least one bit trained more than one local step from the centre of its
  noise-free window (175 bits in all), 0 to 18 shifts a set, mostly one bit just over a
  step early. The worst was 3.33 steps early (committed typical long set at -3 ps), and
  -13 ps on both typical long sets and -2 ps on both ff_cold long sets put 5 to 10 bits off
  centre. The cause is not analysed, and 0.25 ps steps were not run (record: Training at
  shifted clock tables).
- **Spare bit off centre after the calibration wait** (``logic_window_shifts``). With the
  longer calibration the noise draws moved, and bit 16 at -18.5 ps of the typical long set
  trained code 27, 2.3 ps early of its noise-free window (6 to 52) against one step,
  because its count read 4 to 50 (``signoff sim signoff/lane.toml logic``, model). Codes 3
  to 5 err only through rare patterns of the bench's PRBS15 neighbour (none with it held
  steady), which the 64-word counts at codes 4 and 5 did not meet, and single noise hits,
  three checker flags each, took codes 51 and 52. Over 30 noise seeds replayed on the
  run's edge-slot traffic about one training in five lands on code 27 there. Scratch
  copies with one bit error allowed at an edge (a new miss at ff_cold, bit 15 at -2 ps),
  128-word edge counts (the same miss) and the centre rounded up (two misses at tt) did
  not mend it. Listed as a miss, not mended.
  The same change of the noise draws moved the typical long set's trained code from 67 to
  66 (``python3 -m benches.train tests/cases/parameters_tt_long.json``, model), and the
  model bench at tt now reads a timing margin of 0.180 UI against 0.198 UI in the run on
  6e4a5a9, with the point 0.020 UI early of the contour's centre (whole run on 3225a17).
  The deskew search alone still trained 67 there, and so did a scratch copy of the merged
  logic with the former 10-word calibration wait, at the same trims (14/14). No rule of the
  search was changed for it.
- **Bit without a crossing left in use.** The repair was chosen before the vertical scan,
  so a bit whose scan met no crossing stayed in use. The sequencer runs the scan first
  (state 4), adds those bits to the failed ones and then repairs (state 5), sending the map
  only when a bit moves. ``no_crossing_repair`` steps bit 7's clock 0.26 UI earlier as
  deskew ends (0.17 to 0.36 UI give that outcome). The long training in ``routes_prbs``
  fell from 2.312 to 2.248 us.
- **Icarus 13.** A non-blocking write to an element of a packed two-dimensional array in a
  ``for`` loop does not elaborate, so the logic uses ``generate`` and ``assign``.
  ``checker`` and ``cross`` are reserved. ``$isunknown`` over a wide concatenation of
  packed two-dimensional outputs returned 1 while every part returned 0, so the reset test
  checks each output alone.

- **Constant selects in Icarus.** Building the logic printed 32 lines of "constant selects
  in always_* processes are not fully supported" from the deskew search. The stepped code's
  part-select is now a continuous assign outside ``always_comb``, and old and new RTL gave
  the same results on 300 random error tables in the replay testbench.
- **Looped functions in Icarus.** The logic bench cost 921 CPU s for 12 cases. A profile put
  most of vvp's time in looped automatic functions (the PRBS7 generator's word, the
  monitors' ones count, the FIFO's Gray decode), which Icarus runs through a forked context
  with dynamic casts on every variable. They are now nets and bit-parallel sums, the 17
  lane models step with one gather and one product, and ``routes_prbs`` checks 256 PRBS
  words a route. The bench then cost 639 CPU s with every figure the same but the words
  compared. Training (3.81 us, about 1,600 cycles of it in the scan's band) is most of what
  is left.
- **Centring on the uneven line** (``logic_failures``). On the typical sets of c94a6a3
  ``centring_sweep`` trained code 31 at a 37.5 ps shift, 2.1 ps from the centre of the
  model's noise-free window (codes 12 to 53), more than the 1.80 ps local step, because the
  logic centres in codes and the line's steps are uneven (Integral nonlinearity under
  Clocking and deskew). On the sets remade from the present blocks every case passes, with
  a worst centre error of 2.29 ps over 72 shifts (``signoff sim signoff/lane.toml logic``).
  The line is unchanged, so the row is met again by the sets and not by a fix, and another
  clock path could fail the case again until the line is even.

- **Vectors assigned a bit at a time.** After the looped functions were gone the logic bench
  still cost 592 CPU s (on 8ac6e10), about 55% of it in vvp. Callgrind on a scratch
  testbench of both dies showed that a vector driven by one assign a bit is sent again whole
  to every reader whenever one bit changes. The PRBS7 generator chained 16 such XORs, so
  every word rippled through 16 stages in each of 17 generators, and the checker's
  prediction and the marker search were built the same way. They are now whole-vector
  expressions, and the marker search runs only while it is enabled. vvp then executed
  1.76 G instead of 2.75 G instructions over the same 300 ns of training. Ones counts on
  nets, one process for the serializer's halves and per-bit sources on the transmitting die
  each cost more instructions and were not kept.
- **Lane model and testbench queue.** The gathered bits came out non-contiguous, so numpy
  copied them at every reshape, and the products ran as 136 small matrix-vector products in
  two calls a word. A contiguous gather, one kernel for each slicer and both groups of a
  word in one call took a scratch loop from about 1 to 0.65 ms a group with the same
  decisions. The testbench pushes each bit's groups from the bit's own process, and each
  ck2o process keeps its own time and schedules its capture window at the rising edge. In
  back-to-back runs the bench cost 336 CPU s against 595, every figure unchanged.
- **Fault run.** Under ``logic_window_edge`` the bench cost 544 CPU s, 212 of them in
  ``centring_sweep``, whose five runs still trained to link-up after the first had failed.
  A case of several runs now stops at its first failed run, and the fault run cost 216 CPU
  s with the same nine cases failing.
- **Training time.** Training stays at 3.81 us. In the bench the first word sampled at a new
  deskew code reaches the checker 9 to 10 words after the change and the window opens 11 to
  12 words after it, so the settle cannot shrink. A narrower or coarser scan band trades the
  reference (scratch runs on the noise-free typical short model, reference 12 mV low, bits
  1 to 15): even codes 12 below to 8 above in steps of 2 (the band used, 3.79 us) trained
  codes 10 and 11, 12 and 4 or 10 and 6 (3.51 us) 9 to 11, 8 and 4 (3.23 us) 9 to 11, and
  steps of 4 (3.09 us) 7 to 10. The band is kept for the split-die reference rows.
- **Reference filter against the scan** (design review X3 and X4). The scan counted 10
  words after a trim change, while the filter node of ``rx_reference`` settles with a time
  constant of 44.9 ns on the long route and 47.6 ns on the short one at tt, and 56.9 and
  60.2 ns at ss. We take it from the block's elements: 2 pF times cscale behind rscale
  times the two 50 kohm pad resistors in parallel with the 500 kohm trim path (Rtrim and
  the 100 kohm that the R-2R ladder shows from its top node), and on the long route the
  400 kohm centring leg in parallel as well. The switches in the legs add under 1%. The
  model applied each trim at once, so no bench saw the error. A longer settle could not go
  into the shared slot timer either, because its 8-bit count wraps at 250 words plus a
  window, and a shared wait would be taken at the trim changes of every bit.

  Each bit's scan now waits ``ceil(60.24 ns * ln(4n))`` words after a step of n codes, 84
  for one code and 291 for 31, so the step has settled to a quarter of a code at the
  slowest corner. The wait runs on the bit's own 9-bit counter, the bit takes only slots
  that begin after it, and ``busy`` stays high until the last step has settled. The scan's
  time-out adds 13 of the longest waits with a slot each (8,347 cycles in all). The lane
  model's reference now follows the filter, one step a group of eight bits, at the corner
  of its parameter set, and during training under signoff at the run's own rscale and
  cscale.

  The case ``reference_settling`` trains the long set twice on the same seeds, once with
  the model's reference through the filter at 60.2 ns and once with each trim applied at
  once. Reference errors of -10 to +10 mV and clock shifts over four deskew codes across
  the bits end their scans on 10 different words, up to 540 words apart. Every bit trained
  within one code of the settled run, and 4 of the 17 one code apart (``signoff sim
  signoff/lane.toml logic -j 1`` on 41f4ff0, model). A scratch copy with the waits cut to
  one word put 11 bits apart, bit 0 by two codes (25 against 27). The long training in
  ``routes_prbs`` takes 6.252 us against 4.356 us before (with the longer settle of the
  next note), so the 2 us stretch row stays missed.
- **Divider reset after every deskew change** (design review X5). A deskew code change can
  leave a short phase on the deskewed clock that stops a divider, which then starves its
  FIFO. ``viepp_rx`` now drives ``divider_reset`` high for four words after every change
  of a bit's code and for the first 16 words of every training, and the analog side
  retimes it on the bit's own clock and restarts the dividers on a fixed edge. The logic
  bench stops the bit's ``ck2o`` while the reset, taken at each rising edge's place, was
  high one period earlier, drops the groups that the held demux misses, and restarts
  ``ck2o`` on the bit's own edge. The first word that the checker takes after a restart
  joins a stale history and may pair a group from before the stop, so no window may count
  it. With a settle of 11 words every bit of ``routes_prbs`` lost its window and the slice
  failed (scratch, 1,088 words counted before their bit recovered), at 12 words the second
  word checked after each restart reaches the counters exactly as the window opens, and at
  15 words three words earlier (scratch). The settle is 12 words. Over the bench's 15
  cases 57,368 code changes were each followed by a reset, none fell inside a counting
  window, no word was counted before its bit recovered, and every case that expects no
  failed bit had none (``routes_prbs`` and ``random_phases`` now check it too), on the
  same run as above. The margin rests on the bench's retiming of a full ``ck2o`` period at
  each end, which is longer than two flops on the 8 GHz clock, and on the circuit
  restarting within it. The ``SLIPS`` register no longer records the slips that follow a
  reset.
- **Cost and rows after the waits and resets.** The logic bench cost 334.5 CPU s in the
  run above against 218.5 for the tree before (``python3 -m benches.logic`` on 0a424dc, on
  the same machine), because every training takes 6.25 instead of 4.36 us and
  ``reference_settling`` adds two trainings (20.8 CPU s). ``logic_failures`` and
  ``logic_reset_unknowns`` stay at 0, and ``logic_cases`` reads 15 with the new case.
  ``logic_window_shifts`` still reads one miss in 136 shifts, now bit 14 of the typical
  long set at +30.5 ps, which trained code 92, 1.8 ps early of the centre of its
  noise-free window (71 to 116) against a local step of 1.43 ps, because its own edge
  count ended at 114. The miss at -18.5 ps of the earlier run trains within a step now.
  The model bench (``signoff sim signoff/lane.toml model --corner tt`` and ``--corner
  ss_hot`` on 41f4ff0 and on 0a424dc, schematic blocks and model) trained the same codes
  at tt (66, trims 14 and 14, reference 16, 0.1781 UI). At ss_hot the deskew code stayed
  65 and the margin 0.089 UI, while the even trim went from 14 to 15 and the reference
  from 16 to 13. Six noise seeds on that run's parameter set (scratch trainings) gave
  references of 13 to 16 on the new logic and 13 to 17 on the old, with trims of 14 and 15
  on both, and the new logic also trained 13 with each trim applied at once, so the move
  comes from the noise draws that the longer slots shift, not from the filter. The
  ``trim_settle`` bench, whose logic now holds the dividers for 16 words before it
  calibrates, read the same codes and 5.849 and 7.75 mV at tt and ss_hot on 41f4ff0 and
  on 0a424dc (``signoff sim signoff/lane.toml trim_settle``, schematic). With the
  ``logic_window_edge`` fault applied to a scratch copy of 41f4ff0 the logic bench still
  read 11 failed cases.
- **Scan windows of 256 decisions in Icarus.** At the crossing corners
  ``review_s1_short_slow_far_reference`` read +8.33 mV at ss_cold_high (ss, 0 C, 0.735 V,
  resistors +15%, capacitors +10%, reference trim 8) and ``review_s2_reference`` +3.96 mV
  at ss_hot_fast_rc (ss, 105 C, 0.665 V, resistors -15%, capacitors -10%, trim 21), against
  5 and 3 mV (``signoff sim`` of ``lane_short`` and ``lane_long`` on the crossed
  configuration, schematic). The lane monitor's ``period_window`` port was tied to
  ``state == STATE_VSCAN``. Icarus 13 declares a package constant inside a port expression
  as a new implicit wire, which reads z, so the monitor never dropped the first two
  decisions and every scan window counted 256 decisions against the 254 that the balance
  expects. A phase inside the eye then read 128 to 130 ones instead of exactly 128, about
  129 on average in both cases when traced on their models, and the scan took the surplus
  for a reference below the crossing. It ended 6 codes high in the split case (band of 10
  phases) and 4 codes high on the long route (band of 5 phases, cut at code 0). The flag is
  now decoded in its own assign, the ``trim_settle`` top passes its route constant the same
  way, and a test builds both tops with ``-Wimplicit`` and fails on any implicit wire. Every
  RTL file also sets ``default_nettype none``, under which Icarus binds such a constant and
  any undeclared name stops the build. The
  band figures in Short-route reference with the far die slow and in Training time were
  taken with the longer window.

  Trained reference codes and the reference less the steady midpoint, before and after the
  fix. Codes and model figures come from ``python3 -m benches.train`` on each run's
  parameter set. The lane figures are schematic, from ``signoff sim signoff/lane.toml
  lane_short --corner tt -j 1`` (and ``lane_long``) and the same benches on the crossed
  configuration at ss_cold_high and ss_hot_fast_rc, each run on c97dd47 and again with the
  fix, and at ss_cold_fast_rc with the fix. The figures before the fix at tt are those of
  the whole run on 3225a17 (README, section Split dies), and the one at ss_cold_fast_rc is
  that of the ``make crossed-corners`` survey.

  ====================================  =========  ===============  ==============
  case                                  trim code  model            lane
  ====================================  =========  ===============  ==============
  short, ss_cold_high, far die slow     8 to 2     +15.39 to +8.92  +8.33 to +1.88
  short, ss_cold_high                   3 to 0     +7.10 to +3.81   +1.38 to -1.90
  short, ss_cold_high, far die fast     0 to 0     +6.62            +2.33 to +2.33
  short, ss_cold_fast_rc, far die slow  6 to 2     +13.26 to +8.90  +5.83 to +1.49
  long, ss_hot_fast_rc                  21 to 17   +6.11 to +2.40   +3.96 to +0.27
  long, ss_hot_fast_rc, far die slow    16 to 15   +4.75 to +3.96   +2.61 to +1.83
  long, ss_hot_fast_rc, far die fast    22 to 20   +2.98 to +1.10   +1.13 to -0.74
  short, tt                             1 to 0     +2.76 to +1.72   -1.75 to -2.79
  short, tt, far die slow               1 to 0     +3.26 to +2.16   -1.66 to -2.76
  short, tt, far die fast               2 to 0     +3.78 to +1.80   -0.63 to -2.60
  long, tt                              18 to 16   +1.72 to -0.24   +0.74 to -1.22
  long, tt, far die slow                13 to 13   +0.55            -0.60 to -0.60
  long, tt, far die fast                22 to 20   +1.59 to -0.29   +0.73 to -1.13
  ====================================  =========  ===============  ==============

  Figures are in mV. The split-die limit is 5 mV and ``review_s2_reference`` (long, no
  split) 3 mV. Every lane in the table carried 128 bits without an error.

  At the locked ss_hot (``--corner ss_hot -j 1`` with ``signoff/lane.toml``, schematic) the
  short route trains code 2 against 6 in the whole run on 3225a17 and reads +0.48 mV
  against +4.41 mV, with the split cases at +0.97 and -0.42 mV. The long route trains 16
  against 17 and reads -1.03 mV against -0.09 mV, with the split cases at +2.77 and
  -1.49 mV. At the locked ss_cold the short route trains code 0 against 3 and reads
  -0.08 mV against +2.89 mV, with the split cases at +2.33 and +1.88 mV (the long route was
  not run there). Eye heights moved by less than 0.1 mV and widths by at most one step of
  the eye's phase grid. The logic bench (``signoff sim signoff/lane.toml logic``, model) kept
  every row (14 cases, no failure, one listed window-shift miss, 4.356 us), and in
  ``short_reference`` the inner bits now train codes 6 to 10 with a worst residual of
  -4.05 mV, against 9 to 12 and +2.13 mV before.
- **Short-route reference against the model's levels.** With the window mended the short
  route trains code 0 at tt and at ss_cold_high (2 with the far die slow there) and codes 1
  to 3 at ss_hot. The model puts those codes +1.72 to +9.25 mV above its midpoint, which
  it takes from the DC steady levels, while the lane reads -2.79 to +2.33 mV (the runs
  above, and ``lane_short`` at ss_hot with ``signoff/lane.toml``, schematic). The midpoint
  of the lane's steady bits, the last of each run of four or more at the eye centre, sits
  2.6 to 7.2 mV above the DC one, and the lane's vref sits 1.6 to 1.9 mV below the
  reference bench's (start-up of the filter, Receiver front end). With the start-up charge
  in the lane's start (Long-route reference after the kickback cancel, Slicer) that gap
  fell to 0.44 to 0.68 mV in the three tt cases (figures at the locked corners in that
  entry), and the crossed cases were not rerun. Where the scan ends at
  code 0 it has run out of span, because the clock pads average 19.0 to 25.9 mV above the
  DC midpoint and the span reaches only 15.6 to 17.3 mV below its middle code. A longer
  span would move the lane's figure further below its midpoint, so which midpoint holds on
  silicon decides the span, and that is open.

Lane benches and cost
---------------------

- **Bench sources.** With the kit's BUFx2 as a driver a 0.3 ns ``tx_mux2`` run had not
  finished after 120 s (the cell's extracted parasitics force sub-femtosecond steps), so
  every bench drives through INVx2 with inverted source levels. A pulse delay of -5 ps and
  a lossless T line behind the pad each stopped a run with "timestep too small", so every
  delay is positive and the line is a seven-section LC ladder.
- **Operating point of the whole lane.** Gmin and source stepping failed and the transient
  operating point ran over 10 minutes, because the mid-biased receiver, the dynamic muxes
  and the sub-microamp trim DAC give Newton no good start. The lane starts from zero
  (``uic``) and ramps every supply over 100 ps. It has no default codes, so a lane fails
  when training fails.
- **CPU time from ngspice.** ngspice 45 reports wall clock as its transient time (11.6 s for
  5.5 s of CPU), so the lane bench reads the process's CPU time from the system.
- **Lane cost.** The first lane held about 2,100 devices at about 6 CPU seconds a bit,
  against the plan's one. The rebuilt predriver, a keeperless demux (26 devices against 46)
  and divider (30 against 44), and one equivalent load for the dummy deskew inputs brought
  the deck from 2,181 to 1,675 devices, and a shorter start-up brought a run to 160 bits.
  The deskew line keeps its 112 devices. Decks on the common control block run with KLU
  (158.9 against 167.7 CPU seconds on a 3 ns lane).
- **Lane tolerances.** Side by side on 4 ns copies of the tt long lane deck, reltol 2e-3,
  trtol 14, abstol 1e-9 and vntol 1e-5 with only the probes saved took 169.6 CPU s, reltol
  and trtol alone 179.8 s and abstol and vntol alone 181.5 s (scratch). Against the deck as
  it was, ckd moved by 0.21 ps, q0 by 0.08 ps and the pad by 1.04 mV. A 4 ps step limit
  moved ckd by 3.7 ps, so the step stays at 2 ps. The lane and the block benches' data,
  aggressor, clock and clock-crosstalk decks use these options; the slicer deck keeps the
  defaults. At ss_cold the stored pulses moved by at most 0.09 mV and the sampling table by
  0.12 ps.
- **Bench stand-ins.** In a 3 ns scratch pair, ramps behind 100 ohm in place of thirteen of
  the fifteen INVx2 drivers cut 127.6 to 120.9 CPU s. The ramps sit where the kit cell
  switched at tt (2.0 to 2.9 ps after the middle of its input edge, 2.5 to 3.0 ps from 20%
  to 80%). ck8 and ck8b keep their kit cells, because the block benches time every launch
  from ck8. The lane holds 1,097 devices.
- **Reset release.** With the release moved from 1 ns to 0.5 ns and the INVx2 driver kept,
  ck2o never switched in the fast-far split case ("only 0 falling ck2o edges after
  1.3e-09 s"): the release came about 21 ps before the ckd fall that ends ckd's high half,
  against about 23 ps at 1 ns. The block benches predict the trained ckd fall within 1.3 ps
  of the lane's at tt, ss_cold and both split cases, so the lane releases its reset 27 ps
  before the first such fall after 0.52 ns (504 to 514 ps on the long route) and simulates
  149 bits, with RX_VALID at 1.3 ns and the energy period from 1.35 ns. This times the
  bench around a start-up race of the divider rather than mending it, since a release at
  any phase of ckd, as on silicon, was not checked. The race is now mended by the retimer
  (Clocking and deskew, Divider reset), and the lane releases its reset at 0.345 ns,
  a fixed time that no trained figure moves.
- **Late clock with doubled loads.** At ss_hot with doubled loads ckd ran periodically only
  from about 0.88 ns, and a release at 0.53 ns left the first word after ``RX_VALID`` stale
  (Clock lost at the far tap with doubled loads). Runs whose ``wire_scale`` lay above 1
  then released the reset, opened the read window and started the energy period a word
  (0.5 ns) later, simulated 157 bits, and started their patterns a word earlier, so the
  window held the same bits as a plain run's. Since the retimer every run keeps that read
  window and energy period and releases at 0.345 ns (Clocking and deskew, Divider reset).
- **Reference offset and the measured window.** With the run 0.5 ns earlier the tt long
  reference offset read 2.90 mV against 1.82 mV (limit 3 mV), and the old waveform gives
  2.91 mV when read from 1.3 ns. The offset comes from the last bit of a few runs of four or
  more, and the aggressors do not repeat with the victim, so other instances of those runs
  carry other crosstalk. Every pattern now starts one word into its sequence, so the window
  holds the bits of the 160-bit run, and the offset reads 1.77 mV.
- **Clock pads' average.** Taking the clock path at ck8 edge 7 instead of 9 moved the
  sampling instants by at most 0.07 ps but the pads' average by -0.8 mV at ss_cold (trained
  reference 150.81 to 150.09 mV). The average and the clock power are still read from
  edge 9, and the clock deck stops at 1.61 ns against 2.01 ns.
- **Small decks.** Plain Newton never solves the slicer's operating point, so the slicer,
  offset, decision and pulse decks use source stepping alone, and a block slicer deck that
  it does not solve (one at ss_hot with doubled loads) runs again with gmin stepping.
  ``slicer_offset`` at tt went from 530 to 220 CPU seconds (13 of 90 thresholds moved by one
  0.5 mV step) and ``tx_pulse`` from 40.1 to 29.7. KLU slowed the offset sessions by a
  fifth and saved nothing on the pulse deck. The clock-skew deck later took KLU with the
  looser tolerances (below). The offset bench takes one search step for all 30 seeds a session. The
  deskew sweep keeps a 1 ps step limit, because 2 ps moved delays by up to 1.4 ps, and a
  1 ps limit halved the slicer-latch deck at ss_cold (172 to 86 s).
- **Split dies in the bench.** The rows set the receiving die through ``vdd`` and ``rscale``
  and the transmitting die through ``tx_vdd`` and ``tx_rscale``. Its only resistors are in
  ``tx_driver_segment``, so the bench writes a copy of that cell on ``rscale_tx``. Each split
  run trains its own codes, because the deskew code and the reference trim both depend on
  the two supplies.
- **Several runs from one command.** ``signoff sim`` runs every ``at`` value that rows name,
  so a typical lane at tt also runs the split cases, and ``make lane`` refused three tt
  folders until its table read the plain-load folder alone (26 minutes for seven runs,
  three at a time, on a fresh clone). The doubled wire loads are now a longer sweep outside
  CI, and their rows left the locked limits.

- **Multiplier on an X line.** The lane and the block benches simulate each driver with one
  slice and one segment a function (seven main and one post on the long route, four main
  and four assist on the short route, eight main in each forwarded-clock driver), and the
  two pad-load slicers of the data decks as one copy of two. Slices of one function see
  the same inputs and drive one pad, so the simulator solves the same circuit. ngspice 45
  passes an X line's ``m`` to resistors and capacitors but not to the OSDI transistors:
  four segments against one instance with ``m=4`` on its X line differed by 120 mV at a
  50 ohm load. The bench therefore writes ``m`` on every element of its copies, and they
  then agreed within 2 pV. The split-die lane deck, designed and grouped, ran to 3 ns with
  the same 2,305 time points, the pads within 0.6 uV and ckd within 1.9 uV, in 131 CPU s
  against 201. The lane deck falls from 1,741 to 1,141 simulated devices, and the netlists
  in ``spice/`` are unchanged.
- **Operating points of the block benches.** The steady-levels and clock-level decks solved
  by gmin stepping in 4.3 and 2.5 CPU s at tt. Source stepping alone takes 0.4 and 0.1 s
  with levels within 2 uV, and at ss_cold the steady one is 265.232 mV against 265.228 mV,
  so the default solver's false steady one does not return.
- **Steady levels at ff and 105 C.** At the crossing ff_hot_low (``make crossed-corners``)
  the short route's split case with the far die slow stopped in the levels deck, where KLU
  with source stepping gave "timestep too small" at the transmit cell's output. KLU with
  gmin stepping solves it, so the deck is repeated that way when source stepping fails, as
  the slicer decks are. The case then ran error-free with the reference 0.74 mV above the
  midpoint (``signoff sim`` of ``lane_short`` at ff_hot_low on the crossed configuration,
  schematic).
- **Deskew bench windows.** The bench held every code for a fixed number of periods and
  drove its code pins through kit cells. Codes 0 and 127 now run alone first, every other
  code holds the fewest periods that fit two edges at its interpolated delay plus 15 ps
  and 8% of the range, and the code pins come straight from their sources (13% alone, with
  delays within 0.03 ps). The bench costs 4.1 to 5.1 CPU minutes a corner against 8.6 to
  8.9, with every delay within 0.20 ps at tt and codes 8 to 11 moved by 0.22 to 0.35 ps at
  ss_cold (largest step 3.14 to 3.35 ps). A 1.5 ps step saved 35% but moved delays by up
  to 0.42 ps, so the step stays at 1 ps. The block benches' sweep changes its code 25 ps
  before the first replayed edge (51 ps at first), for 3.3% of its CPU. At 10 ps, where
  the code's ramp ends as the edge enters, the long route's fast-far split case stopped on
  "timestep too small" at 10.13 ns in the whole run on 2 cores (f5bbae9), with the whole
  slicer as the load too, and 15 and 25 ps both ran it (scratch), so the code changes 25 ps ahead.
- **Offset and latch benches.** The offset bench stops each evaluation once the outputs
  stand half of vdd apart, runs the bracket ends only for seeds whose bisection closed on
  one and the search's final test only at codes 0 and 31, and its bisection stopped at its
  0.5 mV (a rounding slip had added a sixth step; the bisection has since given way to
  interpolation, below). Its transients at tt fell from 1,213 to
  952, and it costs 220 and 170 CPU s at tt and ss_hot against 330 and 340, with 15 of 90
  trimmed thresholds moved by 0.125 mV and no printed figure moved. The watch closes 0.5 ps
  before the evaluation ends, because a stop on the last time point left ngspice paused
  and broke the next transient at ss_hot. The slicer-latch deck ends at 3.2 ns, after the
  last demux capture, with a 1.5 ps step limit (71 CPU s against 111 to 121, every
  decision the same). A 3 ps limit turned up to 4 of 30 offset decisions, a 2 ps limit
  turned a 5 mV latch decision, and source stepping failed the latch deck's operating point
  at ss_cold, so none of those is used.

- **Offset bench operating points.** Each evaluation spent about as many Newton iterations
  on its operating point (about 80, by source stepping) as on its transient. The steps of a
  session are grouped by trim code and calibration select, and every step after the first
  of a group starts from a ``.nodeset`` of that first operating point, after which Newton
  needs about 5 iterations (a nodeset from another code failed). The trimmed threshold is
  walked to from vref in 2 mV steps and interpolated between the two runs either side of it,
  within 0.13 mV of a 0.01 mV bisection over 30 seeds at tt. At tt the bench ran 757
  transients instead of 952 and took 105 CPU s instead of 188, at ss_cold 128 s instead of
  219 (``signoff sim signoff/lane.toml slicer_offset --corner C``, loaded machine).
- **Latch state in the offset bench.** Source stepping left the output latch high in 450 and
  low in 490 of the 940 evaluations at tt, and the state moves the threshold (seed 11 at the
  long tap decided -5.5 mV high with q low and low with q high, scratch). The bench holds q
  low through 10 Mohm. In the former bench this alone moved 10 of the 90 trimmed thresholds
  at tt by up to 0.5 mV and took seed 8 at the long tap from code 15 to 16, where its
  calibration decision had taken 42 ps to resolve. Against that bench the interpolating one
  moved no code and no trimmed threshold by more than 0.38 mV.
- **Clock skew bench.** The mismatch run is bound by its 2 ps step limit, and 3 ps moved the
  skew by up to 0.28 ps. The slicer loads on ckd and ckbd are the StrongARM cores of
  rx_slicer (11 devices instead of 75), KLU with the looser tolerances is used, each seed
  stops 114 ps after the last ckd fall that the nominal run places in its window, and the
  line deck's slots fit each code's delay bound. A 0.3 ns settle moved seeds by up to
  0.15 ps, so the mismatch run keeps 0.4 ns. In paired runs the bench took 266 CPU s
  instead of 373 at tt and 55 instead of 81 at ss_hot, no seed moved by more than
  0.013 ps and no line delay by more than 0.04 ps.
- **Transmit pulse bench.** tx_pulse simulates each route's driver with one predriver slice
  and one segment a function, as the lane does: 33 CPU s instead of 77 at tt for both wire
  scales, every width within 0.001 ps.
- **Slicer-latch deck.** The deck stays at its 1.5 ps step limit (2,561 time points at tt
  and ss_cold). KLU with the looser tolerances took 40 CPU s instead of 53 at tt with every
  decision as before and levels within 1.5 mV, but in the whole run on 2 cores (f5bbae9)
  the latch_nand fault's deck at ss_cold failed its operating point on KLU ("timestep too
  small"), so the fault gave no value there and signoff failed it. The looser tolerances
  alone took 45.7 CPU s against 46.0 on that deck, and it now keeps the default solver
  (the patched deck then gives 20 hold failures at ss_cold). Starting the reset and
  pattern two periods earlier turned another 5 mV decision at tt, and extra breakpoints
  around the decisions doubled the time points, so neither is used.
- **Deskew sweep of the block benches.** Every lane run and model-bench corner characterises
  the line on the replayed spine tap, 61 to 121 CPU s a call, about 30 CPU minutes of a
  whole run. Of the deck's 195 devices the slicer held 75, and 11 of them reach its clock
  pin through drain or source. The sweep's slicer is cut to those, with the input pair's
  gates held at the whole slicer's operating point (a 0.2 CPU s op run). At ss_hot that
  took 102.3 to 61.6 CPU s at the same 12,813 time points and moved every delay by
  -0.04 ps. In paired runs the sweep took 40.0 instead of 70.1 CPU s at tt and 38.5 instead
  of 60.7 at ss_hot, every table entry within 0.08 ps, and the long lane at tt and ss_hot
  trained and measured as before. Two pulses a slot where the ends run looked settled
  saved about a quarter at tt but moved entries by 0.25 ps and the tt lane's trained
  reference from trim 19 to 17, so every slot keeps three. A 3 ps step moved delays by
  +0.5 to +1.3 ps, a 30 mV tap tolerance saved 11% of the points and moved entries by
  0.20 ps, and fewer codes (every eighth, or a bit-pair fit) missed the table by up to
  0.71 and 0.30 ps, so none of those is used. The deskew bench keeps its 1 ps step (1.5 ps
  saved 13% and lowered the range by 0.44 ps).

Crossed corners
~~~~~~~~~~~~~~~

The shortest bench of each block first ran outside CI at corners that cross the locked
ones: ff at 105 C and 0.665 V with fast passives (ff_hot_low), ss transistors with passives
at -15% and -10%, ff transistors with passives at +15% and +10%, and without passives
ss_cold at 0.735 V and ff_cold at 0.665 V. Only ``tx_pulse`` failed (Transmitter).

================  ==========================================================================
bench             result at the crossings
================  ==========================================================================
divider_phase     0 ps after reset
deskew            range 146.4 to 157.3 ps, largest step 2.86 ps, decreases of 0.38 ps
                  (ff_hot_low) and 0.17 ps (ff_cold at 0.665 V)
clock_skew        0.20 to 0.26 ps with the 64 and 256-fin buffer, far tap within 0.03 ps
slicer_decision   5 mV in 14.4 to 30.4 ps
slicer_latch      32 decisions, none lost, at ff_hot_low and the passives crossings
================  ==========================================================================

signoff refuses a parameter that a deck does not use, and the slicer-latch deck names
neither ``rscale`` nor ``cscale``, so its passives crossings ran on copies of its deck with
those values set by hand. Its untrimmed slicers decided a few 5 mV inputs against their
sign there, as at the locked ss_cold.

``make crossed-corners`` now runs every block bench, the model bench and both lanes with
their split-die cases at six crossings, as named corners of a copy of the sign-off
configuration, so the passives reach every deck through the corner. Its first run found
five failed cases with four causes that the locked corners do not show: the steady-levels
deck at ff and 105 C (Steady levels at ff and 105 C, above), the scan window in Icarus
(Logic, two reference rows), the trim current (Slicer, Trim current at the hot crossings)
and a late even decision (Slicer, Late even decision at ff with slow passives).
``doc/crossed_corners.rst`` records both runs and every figure.

Cost of the sign-off run
------------------------

The job table below is that of the last whole ``.ci/run``, on a clean clone of 9c462b8 with
an empty HOME and ``CI=true``, on an 8-core machine (AMD EPYC) and not pinned, read with
``python3 -m benches.job_table build/signoff/lane`` on its folder. signoff runs one job a
core, so a job's minutes from its folder's first file to its last are its CPU minutes. The
run ended SIGNOFF OPEN with exit 0 (spec 63 of 70, faults 3 of 3, pytest 780 passed) after
16 min 23 s and 103.4 CPU minutes (user and system time of ``.ci/run``, pytest and the RTL
build included). The whole run on 4357762, whose circuits and benches are the same (9c462b8
only reads the run's rscale and cscale in one place), took 16 min 22 s and 101.1 CPU
minutes (job table 100.8). Against the run on 78a1461 (13 min 5 s, 82.8 CPU minutes, job
table 82.2 in 54 jobs) these add the divider reset retimer and the balance load in every
lane (1,209 devices against 1,153), the release sweep and the code-change case of the
dividers, the drift runs of the model bench, the free-clock run of ``trim_settle``, and the
logic's reference waits and divider resets. The release sweep (10.2 job minutes) is above
its aim (``divider_phase_cost`` in ``signoff/pending``). On the same machine the whole runs
on e64331f and 684cc76 took 112.8 and 88.3 CPU minutes, so the same circuits cost up to 36%
more in one run than in another.

The mends between 913969f and e64331f added 56 devices to each lane (1,153 against 1,097,
the demux's capture delay and the longer odd hold delay). Side by side on this machine,
``signoff sim signoff/lane.toml lane_long --corner tt -j 3`` on 5a9db0d and on e64331f at
the same time cost 13.6 and 14.5 job minutes for the three cases (1.15 to 1.29 against
1.27 to 1.37 CPU seconds a bit), so the lanes then cost about 7% more. None of these runs
was pinned to two cores, so their sums are no figure for the two-core budget. That budget
was last measured at 167.4 CPU minutes on 6e4a5a9 (86 min 2 s, job table 169.4), about 17
over the 150 CPU minutes before the flow, and before the ``trim_settle`` bench.

===========================================  ====  ===========  =================================
jobs                                         jobs  CPU minutes  per job
===========================================  ====  ===========  =================================
lane_long (four corners, two split dies)     6     24.7         4.0 to 4.2
lane_short (four corners, two split dies)    6     22.9         3.8 to 3.9
divider_phase (release sweep)                4     10.2         2.1 to 2.3, 3.6 at ss_cold
model                                        4     8.6          2.0 to 2.4
trim_settle                                  4     7.2          1.7 to 1.9
deskew                                       3     5.8          1.8 to 2.0
logic                                        1     4.6
clock_skew (30 seeds at tt)                  4     3.1          2.0 at tt, 0.3 to 0.4 elsewhere
slicer_offset                                4     2.9          0.5 to 0.8
divider_code_change                          2     2.2          1.1 to 1.2
slicer_latch                                 4     1.7          0.4
tx_pulse                                     8     0.7          0.1
slicer_decision, channel                     3     0.7
faults: logic_window_edge                    1     3.5
faults: clk_buffer_first_stage (model, tt)   1     2.2
faults: latch_nand (slicer_latch)            4     1.9          0.5
total                                        59    102.9
===========================================  ====  ===========  =================================

The lanes took 1.02 to 1.14 CPU seconds a bit (``cpu_seconds_per_bit`` of the twelve lane
jobs).

- In the 2-core run on 6e4a5a9, against the 2-core run on f5bbae9 (138.3 CPU minutes, one
  split lane stopped after 1.9 minutes and one fault corner without a value), the lanes
  averaged 8.8 minutes against 7.9, the model bench 3.1 against 2.2, the clock-skew bench
  6.2 against 3.8 and the latch deck and its fault 10.2 against 6.0, while the offset bench
  fell from 7.2 to 5.4. The latch deck is back on the default solver (Slicer-latch deck),
  which accounts for about 4 of those minutes. The lanes' block benches and training took
  153 to 200 CPU s each and their transients 2.0 to 2.6 CPU s a bit, as before within the
  spread seen. The deskew line changed between the runs (slvt stage P devices and loads,
  same device count), and no run separated its share from the machine's spread.
- The same bench at the same corner cost 10 to 40% more or less CPU from run to run in the
  earlier runs (for example the model bench at tt took 2.58 minutes in the 2-core run on
  6e4a5a9 and 3.2 in a single run with the same deskew line beside other jobs), so a run
  near the budget can land on either side of it. The budget needs a cut of about 20 CPU
  minutes with margin, not a lucky run.
- In the earlier runs a job cost more CPU with every core busy than on a quiet machine: the
  same deskew corner took 5.3 to 5.9 minutes in the 8-core run on c7d83a6 and 4.0 to 4.7 in
  the 2-core run on f5bbae9, so an 8-core table there sums higher than the 2-core one that
  the budget is for. The run on 3225a17, on another machine, took 2.0 to 2.1 minutes a deskew
  corner and sums to less than half of the 2-core run on 6e4a5a9, so a sum from one machine
  does not carry over to another. An 8-core run of a17ba61 was spoiled by a stray earlier
  run that wrote into the same build paths, so its 149.0 CPU minutes are not a figure of the
  design.
- Inside the 2-core run on 6e4a5a9 a lane cost 2.0 to 2.6 CPU seconds a bit over 149 bits,
  with 1,097 simulated devices, plus about 2.5 to 3.3 minutes of block benches and training.
  In the run on 3225a17 a lane cost 0.90 to 1.23 CPU seconds a bit plus 66.6 to 78.3 CPU s
  of block benches and training (``cpu_seconds_per_bit`` and ``training_cpu_seconds``),
  0.94 to 1.33 CPU seconds a bit in the run on 913969f, and with 1,153 devices 1.21 to 1.93
  in the run on e64331f, 1.09 to 1.32 on 684cc76 and 0.99 to 1.15 in the run above.
- The savings so far came from the looser tolerances (lane, block and clock-skew decks),
  fewer simulated bits and stand-ins for the bench drivers in the lane, the slicer cut to
  its clock pin in the block benches' deskew sweep, the offset bench's grouped operating
  points and interpolated thresholds, the logic bench's whole-vector RTL and numpy kernels,
  and a fault case that stops at its first failed run (sections above).
- The levers left are the lanes' block benches (about 32 CPU minutes over twelve lanes in
  the 2-core run on 6e4a5a9, and the model bench runs the same benches at each corner), of
  which the replayed deskew sweep with three pulses a code is the largest part (54 to 77 CPU
  s a lane there), the latch deck's solver, the lane transient (the deskew lines and slicers
  are a third of its devices, and the 2 ps step limit stays), the deskew bench's 1 ps step
  over 128 codes, and the slicer search's per-run start-up.
- The model bench's drift runs (Model, Drift after training) took 62 to 74 CPU s of ngspice
  a corner on 8a6c15f. On this machine the whole model bench at ss_hot, ss_cold and ff_cold
  took 99.8, 78.5 and 76.4 CPU s on 124fa25 and 168.5, 155.8 and 143.5 with them (``signoff
  sim``, one job at a time, user time), with every other printed figure unchanged at all
  four corners. They add about 4.5 CPU minutes over the four corners and about one more in the ``clk_buffer_first_stage``
  fault, which reruns the model bench at tt.
- One lever measured after the 2-core run on 6e4a5a9 and not adopted: two replayed pulses a
  code instead of three cut the model bench's deskew sweep from 62.9 to 45.7 CPU s at tt and
  from 75.0 to 49.6 CPU s at ss_hot (``signoff sim signoff/lane.toml model --corner C`` on a
  scratch copy with ``TAP_PULSES = 2``, against that run). The sampling table moved by at
  most 0.17 ps at tt and 0.42 ps at ss_hot, the trained deskew codes stayed, and the ss_hot
  reference trim moved from 18 to 20. Over twelve lanes and five model runs it would save
  about 6 CPU minutes.
