Design notes
============

Each entry is a design failure met on the way to the first lane, with its cause and the
fix. Every simulation named here is a schematic run in ngspice 45 on the ASAP7 models.

Transmitter
-----------

- **Bench drivers from the kit.** With the kit's BUFx2 as a bench driver a single
  ``tx_mux2`` run of 0.3 ns had not finished after 120 s, and a ``tx_bit`` run reached
  2.2 ps in 12 minutes. The cell's extracted parasitics hold tiny resistors and
  capacitors that force sub-femtosecond steps. Every bench now drives clocks and data
  through INVx2 with inverted source levels, which ran the same deck in under a second.
- **Negative pulse delay.** A ``tx_bit`` bench whose ck8 source had a delay of -5 ps,
  with both clock phases starting in the same state, stopped in the operating point with
  "timestep too small". All pulse delays are now positive.
- **Pass gate in front of the shared load.** The first predriver gave d and dp opposite
  sense at equal depth by passing dp through an always-on pass gate that drove all
  sixteen function gates. The pass gate's resistance slowed that whole net, and the post
  segment switched 5 to 10 ps after the main one at tt. The pass gate now sits at the
  predriver input, where it drives one inverter, and both paths then pass identical
  inverters, which matched the shared nets within 0.5 ps.
- **Data devices in one stack.** With d and dp in one series stack of an AOI and an OAI
  gate, post was still 4 to 5 ps slower than main at tt, because in post the switching
  device sat mid-stack with its upper node to charge. Separate pull-up and pull-down paths
  for every function, each with its data device next to the output, brought main and
  post within 1.3 ps.
- **Pull-up against pull-down edges.** After that the pd rising edge led the pu rising
  edge by about 5 ps at tt. Two-fin NMOS data devices in the pd gate and four-fin ones in
  the pu gate brought every pu and pd edge pair within 1.4 ps in main and post.
- **Charge sharing in the final mux's select.** The half-rate mux selected with clocked
  inverters whose clock device sat at the select node, so the inner stack node was shared
  onto the select at every clock edge. At ss_hot with doubled wire loads an edge after a
  single bit came 4 to 7 ps earlier than one after a run, which shrank isolated bits at
  the mux output itself (review V5). Swapping the stack order made it worse (23 to 32 ps,
  still pattern-dependent). A pass-gate select fed from static inverters gives 16.9 to
  18.2 ps for every edge.
- **Setup of the final mux's input latch.** The even and odd streams change about 30 ps
  before ck rises. The one-fin latch and its restore settled 4 to 5 ps after the edge at
  ss_hot with doubled wire loads. A two-fin pass-gate latch and one inverter settle 22 ps
  before it.
- **Post delay in the rebuilt predriver.** In post, the bypassed group's inner node rides
  on pu and pd, and with 40-fin bypass devices post came 2 to 3 ps after main. Narrower
  bypass devices brought it to 1 to 2 ps.
- **The dp chain.** After the rebuild the dp pass gate was slower than the inverter it
  stood in for. The dp chain now has one inverter fewer and no pass gate.
- **Predriver size.** The rebuilt predriver is one 28-device slice instanced eight times
  behind two shared chains, 238 devices against 332. The four functions in static CMOS
  take 24 to 28 devices a slice, and sharing the function logic across slices would load
  the shared nets differently for each segment setting. Its pull-up and pull-down gate
  edges are 2.4 to 3.1 ps apart at tt, above the plan's 2 ps, and it costs about 8 fJ/b
  more than the first one. The isolated 1 and 0 at the pad are within 3 ps of each other
  at every corner and both wire scales (``tx_pulse``), which is what V5 needed.
- **Ideal line in a driver bench.** A lossless T line (50 ohm, 22.7 ps) behind the pad in
  the short-route driver bench aborted at 3.2 ns with "timestep too small". A seven-section
  LC ladder of the same impedance and delay replaced it.

Receiver front end
------------------

- **Trim current returned through vref.** The first trim DAC drew a fixed sink of 16
  units at the reference gate and let the net current return through vref. At the short
  tap the NMOS sinks ran about 15% above the PMOS sources (drain-induced barrier
  lowering), so vref sat 33 mV low at tt. The sinks are now stacked two high, every source
  weight is steered either to the gate or to vref, and the unit current is about 35 nA
  behind a 128k series resistor. The shift is now about 3 mV.
- **Kickback on one gate only.** With the data gate behind its input switch and the
  reference gate straight on the 30 fF trim node, the tail kickback lifted the data gate
  by about 47 mV at the start of evaluation, and every -5 mV input was decided high at
  tt. An always-on copy of the data switch in front of the reference gate makes the
  kickback common mode, and 5 mV inputs of both signs then decide correctly.
- **Offset at code 16.** Degenerating the gate sink to even out the code-16 offset between
  the two common modes (+2.2 mV long, -6.0 mV short at tt) moved the spread only from
  8.2 to 6.7 mV for nine more fins. It was left out, and calibration takes the offset.

- **Reference pulled by the slicers.** In the first typical lane run the long-route
  reference averaged 163.0 mV against its DC value of 157.9 mV, 6.5 mV above the
  midpoint of the received steady levels (lane_long at tt). The clocked slicers pump
  charge into vref, and the 35k divider left a tap impedance of about 6k. The divider is
  now 7k (100 uA at tt, about 4 fJ/b) with four-fin tap switches.

Receiver back end
-----------------

- **Stacked delay stages in the divider.** The first divider delayed its outputs with
  stacked rvt inverters, and its transient operating point failed at ss_cold and ff_cold
  with only one divider in the deck. Four single-device rvt stages give the same 50 ps at
  tt, and every corner then converged with no simulator options.
- **Clock phases in the divider bench.** The first divider bench made ckb with four
  inverters from the clock source, so ck and ckb were in phase. ckb now comes from its own
  complementary source through two kit inverters.
- **Comparisons in the control language.** The first run of the slicer and latch review
  deck reported 32 hold failures although the waveforms were right. ngspice reads
  ``let decision = vp > vn`` as output redirection, and a settled output of -0.15 mV
  tripped a "measure failed" marker of -1. The deck now compares with ``gt`` and ``lt``
  and marks a failed measure with -9.

- **Divider released half a period off.** With dynamic latches in ``rx_divider2`` the
  second divider started ck2o half a period late after reset, because its clock (ck4b)
  stands high through reset and its master node floated, so it toggled at release. A
  reset pull-up gated by the inverted reset and ckb sets the master node.
- **Dynamic latches with no DC path.** The keeperless demux and divider latches left their
  storage nodes with no DC path, and the operating point failed at ss_cold with "timestep
  too small". A 100 Mohm bleed to ground on each storage node fixed it. A held high level
  drops by about 5 mV in 250 ps.

Clocking
--------

- **Switched loads and duty error.** The first deskew line hung binary loads of up to
  1.9 fF on twelve two-fin stages. At tt cko lost up to 7 ps of high time at code 127, and
  a plain chain of the same stages at ss_cold grew its duty error from 1.4 to 10.7 ps over
  four stage pairs, because a switched RC load on a P2/N2 inverter does not cancel in
  pairs as a plain capacitor does. P3/N2 stages with at most about 1.5 fF each kept the
  drift near 0.1 ps a pair at the slow corners.
- **Superlinear loads.** Loads calibrated one bit at a time against code 0 gave steps of
  -3.8 ps at 63 to 64 and -2.4 ps at 31 to 32 at tt, because loads on neighbouring stages
  add delay superlinearly. Each bit is now calibrated against its own major transition.
- **Heavy stages at ss_hot.** After that calibration the line was monotonic at tt, but at
  ss_hot it stopped toggling for codes 63 and above, because the code 6 and code 5 stages
  carry about 2.1 fF each.
- **Ideal capacitors as switched loads.** Ideal switched capacitors on the stages added
  2.4 to 2.5 times more delay at ss_hot than at ff_cold, so a range of 115 ps at ff_cold
  meant steps near 2.3 ps at ss_hot before any error. Each load is now the gate of an
  NMOS whose source and drain go to ground through the code switch, which brought the
  ratio to about 1.35.
- **Shared code switches.** One switch shared by the seven in-phase code 6 stages left the
  loads connected when it was off, because the shared node sat near the average of seven
  staggered edges. Code 6 added 39 ps instead of about 60 at tt. Every load now has its
  own switch.
- **Gate loads and duty error.** With P3/N2 stages and gate loads, cko gained 6.9 ps of
  high time at code 127 at ss_hot, because the gate load slows the falling edge more than
  the rising one. P3/N3 stages keep it between -2.0 and +0.6 ps over the code range at
  ss_hot. P2/N2 stages lost pulses there.
- **Floating load nodes at ss_cold.** The rebuilt line failed its operating point at
  ss_cold code 67, because a load node whose switch is off has no DC path but the
  switch's leakage, which is too small at 0 C. A 10 Mohm bleed from every load node to
  ground fixed it and moved the ss_cold delays by at most 0.04 ps.
- **Edge count in the deskew bench.** The first deskew bench counted cko edges from the
  start of the run, and at ss_hot the first pulse through the line was swallowed, so one
  code read a whole period late (a 118 ps jump that the line did not have). The bench now
  widens its first clock pulse to one and a half periods and checks every later cko edge
  against its ck edge.
- **Code steps inside one transient.** The deskew bench now steps its code through one
  transient. At ss_hot the 63 to 64 change moved pulses already in the line by up to
  82 ps, the first check reported a lost edge, and the first edge after a change read
  1.6 ps late. Edges are now paired again after every code change, only edges that enter
  after the code settles count, and codes with five or more changed bits hold for extra
  periods.
- **First edge after a code change.** A load switched off keeps its node at ground, so
  the first edge after a change comes out up to 14 ps late (code 0: 132 against 118.8 ps
  at tt in the block bench). One conditioning pulse a code is discarded in the benches,
  and the logic waits ``SETTLE_WORDS`` after every code change.
- **Operating point with mid-biased loads.** The receiver bench stopped at the operating
  point (every node NaN) once 34 deskew input stages hung on the two buffers, although the
  receiver alone solved. Ramping the bench supplies from 0 V lets the transient start from
  an all-zero state.

Model and block benches
-----------------------

- **ck8b source starting low.** The lane's ck8b source starts low for its first 57.5 ps,
  so ck8 and ck8b start low together. From an operating point that put a false 1 on d
  between 88 and 146 ps, and its slow tail moved the long route's baseline by 2.3 mV.
  The block benches start ck8b high.
- **Final-mux latches with no operating point.** At ss_hot the dynamic latches of the
  half-rate mux came out of the operating point holding a 1, and the pad started at
  300 mV instead of 34 mV. The data pulse bench sets their storage nodes to the steady
  zero with ``.ic`` and checks the baseline before it measures.
- **No DC solution of the clock path.** The self-biased clock receiver sits at its trip
  point with every stage behind it at mid-rail, and the deskew loads leave singular
  nodes. Gmin and source stepping failed, and one ``rshunt`` attempt ran 8.5 minutes
  and failed. The clock bench starts from zero as the lane does, with the coupling nodes
  at the trip point less the pads' mean, and measures an edge about 1.25 ns in.
- **Skin-effect tail.** The long line's skin branch (0.328 ohm, 376 pH, about 1.2 ns)
  leaves a steady one 1.7 mV short 2.8 ns after a step. The steady levels come from
  operating points, and the long pulse is kept for 2.5 ns, which leaves about 1% of the
  cursor sum out.
- **Assist segments do not superpose.** The short route's assist function drives only in
  the UI after a transition, so an isolated 1 sees assist on both of its edges and a run
  of ones on its first edge only. The cursors of the isolated 1 then sum to 10.9% more
  than the steady level at tt (R11 asks for 2%), and peak distortion on that pulse
  overstates the short route's inter-symbol interference (PDA width 0.25 UI at ss_hot
  against 0.59 UI in the lane). A single pulse cannot carry this, so the model now
  takes the response of each edge (see Model edge responses).

Logic
-----

- **Vertical scan by error type.** The first reference scan balanced "expected 1, read 0"
  against "expected 0, read 1". The self-synchronising checker's extra flag six bits after
  a transition error always lands on a received 1 (x[n+6] = x[n-1] xor x[n] = 1), so one
  type dominated at every threshold. The scan now counts received ones against the 64 in
  127 that PRBS7 holds.
- **Vertical scan at the trained phase.** The plan centres vref between the trim codes
  where errors start above and below at the trained phase. Every eye of the slice is taller
  than the trim's plus or minus 16 mV there, so no code shows errors. The scan checks codes
  0 and 31 at the trained phase first and uses that method only if both show errors.
  Otherwise it moves to the eye crossing just left of the window and takes the code where
  the slicers read as many ones as PRBS7 holds.
- **Residual offset after calibration.** The search keeps the highest code that still
  reads 1, so the leftover offset lies between minus one step and zero. The vertical scan
  then pulls the reference up by about half a step on average.
- **Deskew centre off by up to 1.9 ps.** With eight words a code, each slicer meets
  only about half of the 127 PRBS7 patterns, so rare edge errors were missed, and the
  coarse point next to an edge was taken as known from its short count. Both edges are
  now refined over a long count with the same rule, and the coarse point next to a found
  edge is counted again. With 32 words the outer bit's left edge still stopped three
  codes short of rare errors from its PRBS9 neighbour (1.5 ps off centre, case
  ``even_window``). The long count is now 64 words, which brought the worst case to
  0.6 ps and the training of 17 bits from 1.97 to 2.24 us, over the 2 us stretch aim.
- **Reference scan kept code 16.** With two windows of equal width in the code range the
  deskew took the first, whose left crossing lies below code 0. The scan walked left from
  the window, reached code 0 having seen only the crossing's low-error tail, and stopped.
  A window now counts only with a coarse point of at least 16 errors within 16 codes on
  its left, and code 0 never counts as that point.
- **No deskew window at ff_cold.** At an eight-word count PRBS7 traffic errs only within
  about 0.06 UI of the eye crossing, so the coarse sweep bounds a window between two
  crossings, not at the 1e-15 contour. The line's 112.8 ps at ff_cold (1.81 UI, block
  bench) holds only one crossing for about a tenth of the clock phases, the typical
  lane's phase among them, and training found no window on any bit. The range the plan
  sized (one UI plus the widest window plus two steps) must count the window as the
  sweep sees it, crossing to crossing, so about 1.95 UI (122 ps) is needed. Not fixed
  yet (``deskew_range_fast``).
- **Narrow crossings between coarse points.** The crossing test asks for 16 errors at one
  coarse point, and a narrow crossing can fall between two points that each show fewer
  (14 and 1, for example). On the noise-free typical model this rejects a bounded window
  on 4 of 61 clock phases, which another window then serves. The errors of the whole
  errored run are now counted (see Crossing test on the summed gap).
- **Bench's reference window shorter than the logic's count.** The logic bench finds the
  model's own eye by replaying the training traffic noise-free. When the edge count grew,
  the replay (then 256 bits) covered less than half of the outer neighbour's PRBS9 period
  and read windows wider than the logic, so a correct code failed ``centring_sweep``. The
  replay now covers twice the bits the logic counts at an edge code, as the bench
  intended.
- **Icarus 13.** A non-blocking write to an element of a packed two-dimensional array
  inside a ``for`` loop failed to elaborate, so the logic uses ``generate`` blocks and
  ``assign``. ``checker`` and ``cross`` are reserved words. ``$isunknown`` over a wide
  concatenation of packed two-dimensional outputs returned 1 while every part returned 0,
  so the reset test checks each output on its own.
- **No deskew window on bits without impairment.** On the typical sets made after the
  clock buffer was rebuilt, ``calibration_timeout_repair``, ``trim_range_ends`` and
  ``sideband`` failed because a bit the case leaves alone (bit 13, or bits 10 and 15)
  found no complete window, so with the planted bad slicer two bits failed. The line's
  steps are not the cause. Its table at tt is monotonic with steps of 0.76 to 1.47 ps.
  Every bit without a clock shift samples at the same phase, and on the new long set
  their left crossing lies near code 34, midway between coarse points 32 and 36. Each of
  the two points then read 14 to 24 errors, against the 16 that the crossing test asked
  of a single point, so noise chose the bits that lost their window (bit 13 read 14 and
  15). The sets made before the buffer change no longer load in the current model, so the
  crossing's place on them was not measured. The same flaw failed bit 15 in the last run
  of ``centring_sweep``, where it went unseen because the bit was repaired and the case
  did not look at bits without a shift.
- **Crossing test on the summed gap.** The search now sums the errors of each gap of
  errored points between two runs, leaving code 0 out, and a gap with 16 or more is a
  crossing whose worst point must lie within 16 codes of the window. The two points above
  then hold 29 to 53 errors and a crossing on one point 20 to 32, while a lone noise hit
  inside an eye adds one. The counts are from the logic bench's
  ``calibration_timeout_repair`` case with a probe on each bit's deskew engine, run once
  outside the bench (Icarus, model, typical long set). ``signoff sim signoff/lane.toml
  logic`` (Icarus, model) then passed all 10 cases, with a worst centre error of 1.45 ps
  in ``centring_sweep`` and 0.72 ps in ``even_window``. ``centring_sweep`` and
  ``even_window`` now also require that no bit failed.
- **Bit without a crossing left in use.** A bit whose vertical scan met no crossing kept
  reference code 16 and was flagged in ``NO_CROSSING``, but the repair was chosen before
  the scan, so the bit stayed in use at an uncentred threshold. The sequencer now sends
  deskew done and runs the scan first (state 4), adds the bits without a crossing to the
  failed bits, and then chooses the repair (state 5). It sends the repair map only when a
  bit moves, because training start already clears the far die's repair. The case
  ``no_crossing_repair`` steps bit 7's clock path 0.26 UI earlier on the cycle deskew
  ends. Its left crossing then lies past the scan's start while the trained code stays
  inside the eye, so the scan walks 24 codes through the earlier eye and meets no
  crossing. Steps from 0.17 to 0.36 UI gave that outcome, and 0.12 and 0.4 UI did not
  (the case run once outside the bench with the step changed, Icarus, model, typical long
  set). With the earlier sequencer the case fails with bit 7 flagged but not repaired.
  ``signoff sim signoff/lane.toml logic`` (Icarus, model) then passed all 11 cases, and
  the long route's training time in ``routes_prbs`` fell from 2.312 to 2.248 us, the map
  message that a slice without a failed bit no longer sends. With the window-edge fault's
  patch applied to a copy of the same commit, the bench failed 8 of its 11 cases. The
  faults check of signoff was not run, because it also runs the two SPICE faults.

Channel
-------

- **Coupling of the external inductance only.** The first coupling set put the plan's
  0.057 straight into the K elements, and the ladder gave -30.7 dB of far-end crosstalk on
  11 mm instead of -26 dB. The skin ladder's internal inductance is not coupled, so only
  about 0.075 of the total inductance coupled at 8 GHz. K is now 0.217 on the external
  inductance, which is 0.155 of the total at 8 GHz.
- **Loss ratio between the routes.** With a capacitive coupling of 0.04 of C, tuning the
  short route to 2.08 dB left the long route at 6.71 dB, above its window, because the
  loss grew 3.23 times from 3.5 to 11 mm (ripple from the complex line impedance). A
  coupling of 0.10 of C with K retuned brought the ratio to 3.14, and the channel bench
  now gives 2.06 and 6.46 dB.

Lane
----

- **Operating point of the whole lane.** The lane deck never found its operating point.
  Gmin and source stepping failed and the transient operating point had not finished
  after 10 minutes. The mid-biased clock receiver and its loads, the dynamic muxes and the
  sub-microamp trim DAC together leave Newton no good start. The lane now starts from
  zero with ``uic`` and ramps every supply over 100 ps.
- **CPU time from ngspice.** ngspice 45 reports its transient time from rusage, but that
  figure is wall clock: two runs pinned to one core each reported 11.6 s for 5.5 s of CPU.
  The lane bench takes the CPU time of the ngspice process from the operating system.
- **Simulation cost.** The plan budgeted about one CPU second a bit. The first-cut lane
  holds about 2,100 BSIM-CMG devices (the three predrivers alone hold about 1,000), and at
  tt it ran at about 100 CPU seconds a nanosecond, about six seconds a bit. The run is
  therefore bounded at 200 bits, and the lane benches are allowed 90 minutes a run.
- **Cost after the rebuild.** The rebuilt predriver (238 devices against 332), the
  keeperless demux (26 against 46) and divider (30 against 44), and one equivalent load
  for the sixteen dummy deskew inputs a phase brought the lane deck from 2,181 to 1,675
  devices, and a shorter start-up brought a run to 160 bits. Inside one whole sign-off
  run a lane costs 3.9 to 4.7 CPU seconds a bit (about 6 before). Each lane run now also
  repeats its block benches and the training, 3.4 to 4.7 CPU minutes, so the whole
  ``.ci/run`` took 48 minutes on 8 cores, over the specification's 30. The deskew line
  kept its 112 devices, because its range per load is set by each stage's settling and
  shared switches failed before.
- **KLU.** Every bench deck built by ``benches/spice_run.py`` now runs with ``option klu``.
  The tt lane_long deck cut to 3 ns took 158.9 CPU seconds with KLU against 167.7
  without (5% less), both runs at the same time on a loaded machine, and gave the same
  time points with the pad, ckd and ckbd within 7 uV.
- **No default codes.** A lane run fails when training fails, because there is no code
  to fall back on. At ff_cold that stops both lane benches and the model bench.

Clock receiver and spine
------------------------

Figures marked scratch come from decks of the receiver, buffers, spines, stand-ins and the
lane's two deskew lines with their slicer and divider loads, driven as in the ``clock_skew``
bench, that are not kept in the project. All are schematic runs.

- **Buffer against the spine.** With the estimated spine (150 fF and 80 ohm a phase in 17
  sections) the 4-fin clock buffer swung the far tap only between 0.17 and 0.27 V at tt,
  and the deskew lines stopped toggling (scratch, clock through the long channel). A
  16-fin output stage still gave 0.16 to 0.37 V. The buffer is now a 32-fin stage into a
  128-fin one, which gives a far-tap fall of 19.1 ps (20 to 80%) at tt, 25.5 ps at ss_hot,
  23.2 ps at ss_cold and 15.1 ps at ff_cold (scratch).
- **Stand-ins on two taps.** Sixteen separate dummy deskew inputs on taps 1 to 16 and two
  groups of eight on taps 8 and 9 gave far-tap delays 0.01 ps apart at tt and ss_hot
  (scratch), so the lane and clock-table decks use the two groups.
- **Receiver mismatch.** With one-fin input inverters the receiver's own mismatch moved the
  skew at the far tap by -3.3, -3.0, +1.7 and -0.9 ps over four seeds at tt (scratch). With
  a large swing the bias loop holds the mean of bp at the input inverter's trip point, so a
  trip-point offset moves bp's duty, by about the offset over vdd in half a period. The
  input inverters gave about 2.0 ps sigma of it, the gain stage 1.0 ps and the cross-coupled
  pair and output inverters about 0.4 ps each (six seeds each, scratch). The stages are now
  32, 16, 8 and 16 fins. Over 30 seeds the skew at the far tap, with mismatch in every
  device of the receiver, both buffers and both deskew lines, is 0.35 ps sigma and -0.60 ps
  at worst (``clock_skew`` at tt, ``signoff sim signoff/lane.toml clock_skew --corner tt``).
  The receiver costs 1.05 fJ/b on the long route and 0.85 fJ/b on the short one, and the
  buffers with the spine 5.27 fJ/b (model bench at tt, already divided by 16).
- **Bias loop settling.** With the 1 ns coupling time constant that 10 fF and 100k gave
  (80 fF and 12.5k with the larger stages), the bias loop settled with a time constant of
  about 290 ps at tt, so the skew took about 1.2 ns to come within 0.05 ps, which a
  mismatch run would pay on every seed (scratch). With 80 fF and 3.2k the skew is within
  0.02 ps 0.35 ns after the supplies ramp (scratch), and the loop's corner, near 2 GHz,
  stays well below the clock. The 30-seed run then costs 4.6 CPU minutes at tt on a shared
  machine.
- **Deskew-line mismatch.** The two deskew lines set the sampling skew under mismatch. In
  a first 30-seed run at codes 0 and 127 the skew at the slicers was 2.2 ps sigma and 5.1
  ps at worst at code 0, and 4.0 ps sigma and 10.7 ps at worst at code 127, against 0.35
  ps sigma at the far tap (``clock_skew`` at tt). Code 127 gave the larger skew on 26 of
  the 30 seeds, so the bench now runs the seeds at code 127 alone, which halves its cost.
  The lines' one-fin input inverters alone gave about 2 ps sigma at code 0 (six seeds,
  scratch), and a 192-fin buffer stage, with a sharper far-tap edge, cut that part by only
  about a quarter. The three-fin stages and their loads give the rest. Not fixed here: a
  sigma near 0.8 ps needs about 25 times the fins in both lines, or the skew must be
  trained out, for example with a separate code for each line set on its own slicer's
  errors.

Deskew line
-----------

The line was rebuilt for range at ff_cold and for equal rising and falling delays. The
scratch runs named below are transients of the line at fixed codes with the deskew bench's
kit drivers and 2 fF load, 12 clock periods long, on the schematic. They are not committed.

- **Range at ff_cold.** The first line gave 112.8 ps at ff_cold in the block bench and
  117.0 ps in the deskew bench, too little for the coarse sweep to bound a window at every
  clock phase. The loads were raised by about 13% and then resized bit by bit (last entry).
- **Rising and falling delays.** In the first line every bit's loads formed blocks that
  began on an odd node. A gate load slows a falling node about 2.4 ps more than a rising
  one at ss_hot, and the ends of the blocks did not cancel, so the deskew bench showed
  cko's high time 4.6 ps short at ss_hot (code 43). The line is now two halves, the second
  repeating the first one node later, so each load has a twin that the same clock edge
  crosses the other way.
- **Halves with loaded ends.** With every node loaded, the halves alone still spread the
  difference from -2.0 to +1.7 ps at ss_hot (scratch run), and from -2.1 to +2.5 ps with
  the light loads moved to the ends of each half. A scratch run that timed every node
  showed the cause. The lvt input stage added +1.1 ps and the lvt output stage -3.3 ps at
  code 0, and a loaded node feeding the output stage made the output stage's own
  difference depend on the code (+1.3 ps at code 127). The input and output P devices are
  now pmos_slvt (-0.6 ps at code 0, ss_hot), and neither the node between the halves nor
  the node into the output stage carries a load.
- **Difference grows along the loaded chain.** At ss_hot a loaded node does not reach its
  high level within half a period, so a node that stays high longer also falls later. A
  difference entering the loaded chain grows by about 0.05 ps a stage pair for each ps
  (per-node scratch run, code 127). Stronger P stages (P4/N3) did not help, because the
  first loaded stage then added 4.4 ps and 5.7 ps reached the output stage. A P4 trim on
  the node between the halves moved code 0 by +1.4 ps but code 127 by +3.3 ps, so the
  line carries no trim inside.
- **Output stage trim.** P3/N2 in the output stage moved every code by about +6.4 ps at
  ss_hot (scratch run), far more than the error, and was dropped.
- **Unpaired low bits.** With a single load each, code 1 and code 0 moved the difference
  by -0.7 and +0.4 ps at ss_hot (scratch run). Code 6 now has five loads a half (44 fins)
  instead of six, which frees a twin for each low bit within the 112 devices.
- **Steps after the rebuild.** The first resized line missed the step row in the deskew
  bench (6.75 ps at ss_hot from 47 to 48, 5.0 ps at ff_cold), because a lone load adds less
  per fin than one inside a block. Sizing each bit against its major transition then gave
  -13 ps from 63 to 64 (scratch run, ss_hot), because the low bits' block added 10 to 14%
  more than its loads did alone, and 5.8 ps from 95 to 96 once code 5 sat between code 6
  and the low bits. Code 6 now sits between code 5 and the low bits.
- **Result.** The deskew bench (``signoff sim signoff/lane.toml deskew --corner C``,
  schematic) gives the figures below. The largest steps are at the code 2 transitions,
  where code 2's node lies next to code 3's, and they reach 3.19 ps at ss_hot (43 to 44)
  against the plan's 2.5 ps. Two steps are slightly negative (-0.21 ps from 83 to 84 at
  ff_cold, -0.01 ps from 103 to 104 at ss_hot). The falling delay differs from the rising
  one by 1.64 ps at worst (ss_hot, code 85), against the aim of about 1 ps. At tt the line
  draws 165.3 uW at code 64 against 155.2 uW before, about 1.3 fJ/b for the two lines of a
  bit. In the model bench (``signoff sim signoff/lane.toml model --corner C``) the block
  bench's line spans 130.99 ps at ff_cold and 151.36 ps at tt, and training now passes at
  ff_cold on both routes (the lane bit's codes are 89 on the long route and 34 on the short
  one). The long lane at ff_cold (``signoff sim signoff/lane.toml lane_long --corner
  ff_cold``, schematic) then compared 128 bits with no error at both wire scales.

  ======== ========= ============ ================== =========================
  corner   range, ps max step, ps worst decrease, ps worst fall less rise, ps
  ======== ========= ============ ================== =========================
  tt       152.46    2.58         0                  -0.82
  ss_hot   183.35    3.19         0.01               -1.64
  ss_cold  174.87    3.14         0                  -1.28
  ff_cold  132.29    2.23         0.21               -0.49
  ======== ========= ============ ================== =========================
- **Integral nonlinearity after the rebuild.** The rebuilt line's delay bows below the
  straight line between its ends by up to 4.3 ps at tt (code 48), against about 1 ps for
  the first line (deskew bench, 4.8 ps peak to peak at tt, ss_hot and ff_cold). Each bit
  alone adds 0.61 (code 0) to 0.97 (code 6) of its share of the range at tt, and the rest
  of the range appears only when neighbouring loads switch on together. Eye centring takes
  the middle code of a window, so over a window of 24 codes the middle code misses the
  middle of the window in time by up to 2.1 ps at tt (from the deskew bench table at every
  fourth code, as the model reads it). The model bench at tt gives a long-route timing
  margin of 0.1184 UI with the rebuilt line and 0.1581 UI with the first line in the same
  tree (``signoff sim signoff/lane.toml model --corner tt``, schematic), and 0.1534 and
  0.1519 UI on the short route. Not fixed yet. Separating the low bits' loads from one
  another and from code 6 would cut the gain from neighbours, but needs new sizes.

Slicer
------

- **Trim sinks set by a one-fin master.** The first trim DAC copied its 30 sink units
  from two stacked one-fin NMOS in weak inversion with no degeneration, while the
  sources carried about 110 mV of degeneration, so the sink-to-source ratio spread by
  about 0.5 in log sigma and each slicer put about 0.5 uA sigma into vref. Every weight
  now steers a degenerated PMOS source and an equal NMOS sink (two fins a unit) between
  the reference gate node and vref, and both masters are sixteen-unit copies with the
  same degeneration. The net current into vref is then the sources' total less the
  sinks' at every code. Steering to a local return outside vref was rejected, because the
  whole code-dependent current of Rtrim, up to 31 units, would then flow in vref.
- **Masters below saturation.** With slvt masters at 10 to 20 nA a fin the sink master
  sat at a gate voltage of about 53 mV (bias_n 77 mV), below saturation, and the sinks
  ran up to 18% above the sources at 0.35 V (about -60 nA net, scratch
  operating points at tt). The bias and weight devices are lvt and stacked two high, and
  the sink master's copy resistor is about 6% above the master's, which centres the
  remaining drain-voltage drift (sinks +4.5%, sources -2% from the long tap to 0.3675 V).
- **Sinks out of compliance at the long tap.** At code 0 on the long tap the gate node
  sits near 0.08 V and the stacked sinks leave saturation, so the net current there rises
  by 20 to 40 nA and the trim range's low end is a few mV shorter than its high end.
- **Decision time at the split-die tap.** With an 8-fin tail and a 4-fin pair a 5 mV
  decision at 0.3675 V took 40.45 ps at ss_cold (slicer_decision at ss_cold, schematic).
  The pair is now 6 fins and the tail 12, and the same bench gives 30.3 ps.
- **Calibration reading another threshold.** With the 2-fin lvt input switches, the
  threshold that calibration reads through the vref switch and the one that data meets
  through the pad switch differed by several millivolts for some seeds, so seeds inside
  the trim range kept up to 9.6 mV after trim at vdd/2 (slicer_offset at tt, schematic),
  and one seed differed by about 12 mV in a scratch run. The switches' on-resistance at
  mid-rail, and so the kickback that reaches the data gate, follows their threshold
  spread. The switches and their copy at the reference gate are now 4-fin lvt, and the
  same seed then differs by about 2 mV. 4-fin slvt switches closed most of the gap too,
  but at ss_hot they leaked up to about 60 nA between the pad and vref with the pad at a
  rail and vref at vdd/2 (scratch operating points, schematic).
- **Offset at the long tap.** At the long tap the pair has its largest overdrive, and
  the 2-fin cross-coupled PMOS moved the threshold by 1.3 mV per mV of their own
  threshold, as much as the pair. The untrimmed offset reached 83 mV (sigma about
  35 mV), and 3 of 30 seeds fell outside the trim range (slicer_offset at tt, schematic).
  The cross-coupled PMOS are now 6 fins and the NMOS 4 fins.
- **Threshold at code 16 above 5 mV.** Code 16 now sits one unit (about 2.1 mV) above
  the trim range's centre, because the codes run in odd units from -31 to +31, and with
  the kickback the untrimmed threshold at the long tap is 6.2 mV at tt without mismatch
  (slicer_decision at tt, schematic). The slicer and latch review bench, which does not
  calibrate, therefore decides its +5 mV input on the long route low once (decision 9,
  1 of 32, slicer_latch at tt, schematic). Its rows count hold failures and cases and
  stay met, and calibration takes the offset in the lane.
- **Trim node settling.** A step from code 16 to 8 at vdd/2 and tt (scratch transient,
  schematic) leaves the reference gate 4.5 mV short of its final value 10 ns later and
  within 0.5 mV after 17 ns, because Rtrim (205k) and the gate node's capacitance give a
  time constant near 4.6 ns (128k and 30 fF gave about the same before). The
  calibration slot waits SETTLE_WORDS (10 ns) after a code change. The offset bench
  starts every decision from an operating point, so it does not see this.
- **Bench cost.** Thirty slicer copies in one deck cost more than thirty runs of one copy,
  and an operating point of one slicer with gmin stepping takes about 0.2 s. The offset
  bench therefore runs one slicer and takes one step for all 30 seeds in each ngspice
  session (threshold offsets by alter, then the code, the input and one 58 ps evaluation),
  and the trim search advances between sessions. A corner took 8.9 CPU minutes at
  ss_hot and 11.9 at ff_cold, where vdd/2 equals the split-die tap and was run twice.
  One run now serves both there, and ff_cold takes 7.8 CPU minutes with the same
  figures (slicer_offset, ``signoff sim signoff/lane.toml slicer_offset --corner ...``).

Model edge responses
--------------------

- **Edges in place of the isolated 1.** The data bench launches a rising edge three ck8
  periods in, holds the ones for 5 (short) or 11 (long) ck8 periods, launches a falling
  edge and runs as long again. That is 1.765 and 3.265 ns of simulated time against 1.795
  and 3.295 ns for the isolated 1 and the step before it. The rising response is read
  from the steady zero and the falling response is what is left once the rising
  response is taken off. The model adds the rising response at every 0-to-1 transition
  and the falling one at every 1-to-0 transition. Over bits this is the isolated 1 on
  every bit less a pair pulse (rise plus fall) on every bit that follows a 1, so peak
  distortion finds the worst pattern with a two-state dynamic programme along the bits
  rather than by taking each cursor by its sign. For a linear line the pair pulse is
  zero and the eye is the one the pulse method gives. Against the transistor lane
  (``lane_short --at wire_scale=1``, schematic) the short route's model eye now differs
  from the lane's as below. The long route gives 0.4% and 0% at tt and 4.5% and 1.9% at
  ss_hot (``lane_long``, schematic), as it did with the isolated 1.

  =======  ================  ===============  =========================
  corner   height error (%)  width error (%)  with the isolated 1 (%)
  =======  ================  ===============  =========================
  tt       0.7               3.6              14.1 and 18.2
  ss_hot   1.5               5.9              25.0 and 45.1
  ss_cold  0.7               3.8              23.5 and 36.5
  =======  ================  ===============  =========================

- **R11 on edges.** The cursors of the isolated 1 need not sum to the step once the
  driver is not linear, so the R11 rows now read the mean of each edge response over the
  last ck8 period of its window against the step between the steady levels. The worse
  edge is reported, negative when it falls short. The model bench (schematic) gives
  -0.06, -0.28 and -0.20% for the short route at tt, ss_hot and ss_cold.
- **Long edges short of the step.** The long route's edges end -2.35, -1.93 and -2.01%
  from the step at tt, ss_hot and ss_cold (model bench, schematic), so R11 is missed at
  tt and ss_cold. The line's 1.2 ns skin branch is not done 1.375 ns after the launch,
  and a longer window would cost more simulated time than the block benches have.
- **Step at the end of the long window.** The first edge run held each response at the
  steady level after its window. The long rise was still 2.35% short after 1.375 ns at
  tt, and the model bench's worst-case eye came out at 51.4 mV and 0.24 UI, against 68.4
  mV and 0.47 UI with the tail below. Each edge now carries an exponential tail
  fitted to its shortfall over the last 0.5 ns of its window (1.18 ns rising and 1.16 ns
  falling for the long route at tt, close to the skin branch), and the falling response
  is taken net of the rising tail.
- **Energy from edges.** The data groups' PRBS energy is now estimated from the powers
  held at zero and at one and the energy of the two edges. Supply power does not
  superpose, because only the pull-ups draw it, so the short driver's transitions, which
  seldom start from a settled level, are overstated and the long driver comes out low.
  At tt the driver group comes out at 98.3 fJ/b short and 141.0 fJ/b long (model bench)
  against 72.9 and 164.0 fJ/b in the lanes (``lane_short`` and ``lane_long`` at tt,
  schematic), where the isolated 1 had given 75.4 and 163.2 fJ/b. The energy rows read
  the lane's own figure.


Reference
---------

Each bit's ``rx_reference`` filters the received forwarded clock pair through 50k from each
pad into 2 pF, so vref follows the far die's supply, resistors and line drop. A 5-bit R-2R
trim (200k legs and 100k rungs, each leg driven by an inverter pair on the receiving die's
supply, behind 400k) moves vref by about vdd/700 a code, and on the long route ``ref_sel``
switches in a 400k leg to ground that brings the middle code back onto the pads' average.
The vertical scan sets the code. Seventeen filters load each clock pad with about 2.9k,
and the node settles in about 45 ns.

The block benches measure the pads' running average in the clock bench and the reference
at all 32 trim codes from operating points with both slicers on vref. The figures below
are from the block benches of ``signoff sim signoff/lane.toml lane_long --corner tt --at wire_scale=1`` and
``lane_short`` (schematic).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - long route
     - short route
   * - clock pads with the clock stopped, midpoint
     - 159.2 mV
     - 350.0 mV
   * - clock pads' running average
     - 156.9 mV
     - 368.7 mV
   * - midpoint of the data's steady levels
     - 158.1 mV
     - 350.0 mV
   * - vref at the middle code
     - 156.6 mV
     - 360.8 mV
   * - trim span and mean step
     - -15.1 to +14.3 mV, 0.95 mV
     - -16.0 to +15.2 mV, 1.01 mV

The short route's running average sits 18.7 mV above its static midpoint, because the
clock's rising and falling edges at the pads differ (review V7, about 3.4 ps). The slicers'
trim currents pull vref a further 7.9 mV down through the filter's 23k.

- **One value lost in the reference sweep.** The first reference bench printed vref after
  every operating point, and one value of 32 came out inside a note on gmin stepping, so
  the sweep was rejected. Every value is now printed from its own operating point's plot
  after the sweep.
- **Four runs at once.** ``signoff sim`` runs every ``at`` value that a bench's rows name,
  so with the split-die rows in place one lane command started three lane runs, and with
  the doubled wire loads six. Single cases are run from a scratch copy of the configuration
  that holds only their rows.
- **Reference pulled up in the lane.** The first typical long-route lane with the filter
  trained code 17 (157.6 mV on the model), yet vref climbed from 157.2 to 161.9 mV over the
  10 ns run and the reference ended 3.3 mV above the steady midpoint (row limit 3 mV). The
  slicers' trim bias sits behind megohms and started from zero with the run, so the trim
  sources pushed up to 1.9 uA into vref for about 10 ns. With only the bias nodes started
  at their operating values, the trim and gate nodes still shared charge at start-up and
  pulled 1.1 uA out of vref. The lane bench now solves the operating point of its own
  reference and slicers at the trained codes and starts every node of them there, except
  the StrongARM and data-gate nodes, which follow the clock and the pad.
- **The scan on the short route's model.** On the short route the isolated pulse's
  cursors sum to 75 to 109 mV more than the step (the assist segments), so the model's
  steady one and its eye crossing sat about 30 mV high, and the vertical scan trained the
  highest code (376 mV on the model against a midpoint of 350 mV). The link model now
  lowers the received level by half that excess at each phase, which centres the model's
  steady levels on their measured midpoint and keeps the eye's height. The scan then
  trains code 0 (344.8 mV): the model's crossing still sits below the midpoint, because
  its eye is not symmetric either, and the right code (near 5) lies between the two. The
  model needs the response of each edge on its own (review R11).
- **Start-up of the filter in the lane.** The lane starts with the clock stopped, and the
  pads sit near 0 V for about 200 ps before the first edges. Through the filter that
  costs vref 2.4 mV on the long route and 4.2 mV on the short route, which the 45 ns node
  recovers only slowly over the 10 ns run. The lane's reference offset carries that start-up
  error.
- **False operating point at the split corner.** At the first split case (long route,
  receiving die at 0.735 V) trim code 23 of the reference sweep ended on a false solution
  under dynamic gmin stepping (one trim inverter at 50 mV with megamperes in its supply),
  and the table's monotonic check stopped the run. The reference and start-up operating
  points now use source stepping (``gminsteps=0``), which solved every code at tt and at
  the split, and the lane checks its start against the reference bench within 2 mV.

Split dies
----------

The split cases put the transmitting die at one extreme and the receiving die at the other,
at typical process and temperature. Their rows in ``signoff/lane.toml`` set the receiving
die through ``vdd`` and ``rscale`` in ``at`` and the transmitting die through ``tx_vdd`` and
``tx_rscale``. The lane bench (``benches/dies.py``) then runs every transmit supply and
the bench drivers that feed the transmitting die from ``vdd_tx``. The only resistors of
the transmitting die are in ``tx_driver_segment``, so the bench writes a renamed copy of the
netlist's cell with ``rscale`` replaced by ``rscale_tx`` into its run folder, with a copy
of ``tx_driver`` that instances it. Every driver of the deck, the clock's included, takes
that copy.

Each split run trains its codes as a lane run at any corner does. The block benches run
with the dies split the same way, and the logic trains on that model. No other bench is
needed, and the training costs about 4.3 CPU minutes a case beside the lane's 10.5. The
tt rows of the same route cannot stand in, because the deskew code and the reference trim
both depend on the two supplies.

The figures come from ``signoff sim`` of the lane benches at tt, each case alone
(schematic). The trained reference is vref at the trained code from the reference bench,
and the lane's vref is its mean over the compared bits.

.. list-table::
   :header-rows: 1

   * - case
     - errors
     - reference offset
     - trained code
     - pads' average
     - trained reference
     - lane's vref
   * - long, tt
     - 0 of 128
     - -1.89 mV
     - 18
     - 156.9 mV
     - 158.6 mV
     - 156.1 mV
   * - short, tt
     - 0 of 128
     - -12.26 mV
     - 0
     - 368.7 mV
     - 344.8 mV
     - 340.3 mV
   * - long, far die slow (0.665 V, +15%)
     - 0 of 128
     - -0.92 mV
     - 14
     - 130.1 mV
     - 132.6 mV
     - 130.4 mV
   * - short, far die slow
     - 0 of 128
     - -6.91 mV
     - 4
     - 351.0 mV
     - 332.9 mV
     - 328.4 mV
   * - long, far die fast (0.735 V, -15%)
     - 0 of 128
     - -3.09 mV
     - 22
     - 185.6 mV
     - 186.0 mV
     - 183.3 mV
   * - short, far die fast
     - 0 of 128
     - -12.62 mV
     - 0
     - 387.4 mV
     - 361.9 mV
     - 357.4 mV

Every case is error-free. The long route holds its reference within 3.1 mV of the steady
midpoint, about 2.5 mV of which the lane loses while its clock starts. The short route misses the 5 mV of review S1 in both split cases and at tt, and
the error adds up from three parts.

- Its pads' average sits 18 to 20 mV above the data's midpoint (review V7), so the right
  code lies near the bottom of the span (3 to 6 on the model). At tt and with the far die
  fast the scan on the model trains code 0, because the model's crossing sits below its
  centred steady midpoint (see the reference notes above). With the far die slow it
  trains code 4, 0.4 mV from the model's midpoint.
- The lane loses about 4.5 mV of vref in its first nanosecond (start-up of the filter).
- On the open short line the lane's steady levels (the last bit of runs of four) sit 2.5
  to 2.8 mV above the operating-point levels that the model trains on.

Bringing the blocks together
----------------------------

- **Clock buffer too weak with doubled wire loads.** With the spine, the rebuilt deskew
  line and the 32 and 128-fin buffer together, the short route's clock deck of the
  block benches at ss_cold with every wire load doubled (``signoff sim
  signoff/lane.toml lane_short --corner ss_cold --at wire_scale=2``, schematic) stopped
  with no falling edge of ckbd. The buffer's output rose over about 60 ps and reached
  only 0.56 V of 0.665 V, the far tap swung between 0.08 and 0.51 V, and the deskew
  line's input, whose P device is now low-threshold, no longer toggled. Probed copies
  of that clock deck (scratch runs, schematic) gave these far-tap swings and deskewed
  clocks:

  ===========================================  ===============  ==================
  ss_cold, buffer first and output stage fins  far tap ck       ckd toggles
  ===========================================  ===============  ==================
  32 and 128, doubled loads                    0.08 to 0.51 V   no
  48 and 192, doubled loads                    0.05 to 0.57 V   yes
  64 and 256, doubled loads                    0.03 to 0.60 V   yes
  32 and 128 with an slvt output P, doubled    0.09 to 0.55 V   yes
  32 and 128, plain loads                      0.01 to 0.63 V   yes
  64 and 256, plain loads                      0.00 to 0.67 V   yes
  ===========================================  ===============  ==================

  The buffer is now 64 and 256 fins, a fan-out of four from the receiver's 16-fin
  output.
- **Trim DAC start in the lane.** With doubled wire loads the short lane had read 62 of
  128 bits wrong at ss_cold and 1 at ss_hot with the first trim DAC. In a rerun of that
  case (schematic, probed copies of the deck over its first 4 ns) both slicers decided
  every bit the right way, but a 1 took 56 ps to reach half supply on the winning output
  and never set the NOR latch, while a 0 took 18 ps. A high input turns the data-side
  PMOS off, so a 1 is carried by the reference side alone, whose overdrive is set by the
  reference gate (trim_out). The lane starts from zero (``uic``) and the first DAC's
  mirrors, behind 3.2 and 12.8 Mohm, took about 20 ns to settle, so trim_out sat 36 to
  47 mV above vref through the whole run. A 20 ns pre-roll with nothing switching
  cleared the errors at ss_cold (0 of 128, 1 decisions in 35 to 36 ps) but cost about
  2.4 CPU seconds a bit, and it still gave 2 errors at ss_hot with doubled loads (1s read
  as 0 on q0 and q1 of the first word after RX_VALID). It was not kept. The lane bench
  now solves the front end's operating point at the trained codes and starts the slow
  nodes of the reference and both slicers there, and the slicer carries the rebuilt trim
  DAC. Whether that start holds the trim bias with doubled loads at the slow corners is
  read from the whole sign-off run.
- **Latch margin for a late 1.** Two-fin set and reset pull-downs in ``rx_sr_latch`` held
  every decision of a copy of the slicer, latch and demux review deck at ss_cold with
  doubled wire loads (scratch run, 3 of 32 not held with one fin), but with them the
  short lane read 5 of 128 wrong there, all 1s read as 0 on q0 and q4, the outputs of
  the early bit of the odd 4 GHz demux. The latch, the demux and their divider clocks
  must be timed together before the latch is made faster, and that is not done.
- **Centring on a nonlinear line.** With the rebuilt deskew line and the typical
  parameter sets made after the merge, the logic bench's ``centring_sweep`` case fails
  on one bit: at a 16 ps shift the logic trains code 41, 1.5 ps from the centre of the
  model's window (codes 22 to 63), against the local step of the line there. The line's
  delay sags up to 4.3 ps below a straight line between its ends, so its steps are
  uneven, and the logic's window edges, counted over 64 words a code, land a code or two
  from the noiseless replay's edges. With the parameter sets made after the clock buffer
  was widened (``signoff sim signoff/lane.toml logic``), centring_sweep passes (worst
  1.45 ps) but three other cases fail: a bit with no impairment (bit 13, and bits 10 and
  15 in one run) finds no complete deskew window, so with the planted out-of-range
  slicer two bits fail and the slice is flagged. The cause is not analysed. The cases
  stay as they are, and ``logic_failures`` is listed in ``signoff/pending``.

Crossed corners
---------------

The shortest bench of each block was run once outside CI at corners that cross the
locked ones: ff process at 105 C and 0.665 V with fast passives (ff_hot_low), ss
transistors with passives at -15% and -10% (ss_cold and ss_hot with fast passives), ff
transistors with passives at +15% and +10% (ff_cold with slow passives), and for benches
with no passives ss_cold at 0.735 V and ff_cold at 0.665 V. Each run is ``signoff sim
signoff/lane.toml BENCH --corner C --at NAME=VALUE ...`` (schematic).

- ``tx_pulse``: every width difference within 3 ps except the long route at ss_cold with
  fast passives, -3.055 ps against the ``review_v5_long_width`` limit of 3 ps. It is
  listed (``crossed_tx_pulse_long``).
- ``divider_phase``: 0 ps after reset at all three crossings.
- ``deskew``: range 153.1 ps at ff_hot_low, 157.3 ps at ss_cold at 0.735 V and 146.4 ps
  at ff_cold at 0.665 V, largest step 2.86 ps, and decreases of 0.38 ps at ff_hot_low
  and 0.17 ps at ff_cold at 0.665 V. The line is not monotonic there, as it is not at
  ff_cold (0.21 ps).
- ``clock_skew``: sampling skew 0.18 to 0.32 ps at the four crossings. These runs used
  the 32 and 128-fin buffer that came before the one above.
- ``slicer_decision``: 5 mV decisions in 14.4 to 30.4 ps, the worst at the split-die tap
  with ss_cold transistors and fast passives, against 40 ps.
- ``slicer_latch``: 32 decisions and none lost at ff_hot_low. Its deck names neither
  rscale nor cscale (only its cells hold resistors), and signoff refuses a parameter
  that a deck does not use, so the passives crossings were not run for it.
- ``slicer_latch`` at the passives crossings, as an own check in place of signoff: the
  deck that ``signoff sim signoff/lane.toml slicer_latch --corner C`` wrote at ss_cold,
  ss_hot and ff_cold was copied, its ``.param rscale`` and ``.param cscale`` lines were
  set to the crossing (0.85 and 0.90 at ss_cold and ss_hot, 1.15 and 1.10 at ff_cold),
  and the copy was run by ``ngspice -b`` (schematic). Each gave 32 decisions with none
  lost. One 5 mV decision at ss_cold with fast passives and three at ff_cold with slow
  passives went against the input's sign, as three do at the locked ss_cold, because the
  slicers run at the middle trim code with their untrimmed offset; no row counts those.
- ``clock_skew`` with the 64 and 256-fin buffer, no mismatch: worst sampling skew over
  codes 0 to 127 of 0.21 ps at ff_hot_low (ff_cold at 105 C and 0.665 V, fast passives),
  0.20 ps at ss_hot and at ss_cold with fast passives, and 0.26 ps at ff_cold with slow
  passives. The far-tap skew stays within 0.03 ps at all four. Each was one run of
  ``signoff sim signoff/lane.toml clock_skew --corner C --at ...`` (schematic), for
  example ``--corner ff_cold --at temp=105 --at vdd=0.665 --at rscale=0.85 --at
  cscale=0.90``, with one ``--at`` for each parameter.
- ``tx_pulse`` at ss_cold with fast passives, analysed. The width difference of the
  isolated 1 and 0 equals twice the mean falling delay less the mean rising delay at the
  pad, because the pattern effects cancel between the two pulses. In a probed copy of
  the bench's long-route deck at the crossing (scratch, schematic) the rising edges of
  the pad come 1.53 ps later than the falling ones on average. The predriver is not the
  cause. The pull-up gates of the main slices fall 0.55 ps before their pull-down gates
  rise, and a, b and both gates move by less than 0.1 ps from the locked ss_cold. The
  legs are the cause. From a main slice's gate edge to the pad's mid-level a rising
  edge takes 6.79 ps and a falling one 4.71 ps at the crossing, 6.76 and 5.05 ps at
  ss_cold, and 5.72 and 4.81 ps at tt. With the resistors 15% low more of each leg's
  resistance lies in its transistor, and the falling edge gains 0.34 ps while the
  rising edge does not move. The same crossing with every wire load doubled gives
  -3.353 ps (``signoff sim signoff/lane.toml tx_pulse --corner ss_cold --at
  rscale=0.85 --at cscale=0.90``, schematic).
- The short route has the opposite sign (+0.84 to +2.42 ps at the locked corners, both
  wire scales), and its worst, +2.418 ps at ss_hot with doubled loads, leaves only
  0.58 ps. A change that moves both routes alike cannot centre them both. We tried five
  single-device changes in scratch copies of the bench (schematic), each at the two
  binding cases, the crossing with doubled loads on the long route and ss_hot with
  doubled loads on the short route:

  ===========================================  =======================  ======================
  change                                       long, crossing, doubled  short, ss_hot, doubled
  ===========================================  =======================  ======================
  none                                         -3.353 ps                +2.418 ps
  pull-up leg Nup 72 to 84 fins                -2.808 ps                +3.875 ps
  pull-up gate data device Nu_a 18 to 22 fins  -1.703 ps                +3.946 ps
  pull-down gate static Nd_pf1 12 to 8 fins    -3.257 ps                +2.566 ps
  pull-up gate static Nu_f1b 24 to 32 fins     -3.067 ps                +2.571 ps
  pull-up gate static Nu_f1b 24 to 44 fins     -2.777 ps                +2.717 ps
  ===========================================  =======================  ======================

- Fix: ``Nu_f1b`` in ``tx_predriver_slice`` is now 44 fins, up from 24. It
  conducts only in a main slice, where it lies in parallel with the b device, so it
  speeds the main slices' pull-up gates alone. The long route runs seven main slices
  and the short route four, and in the short route's assist slices the device is off.
  The long route then moves about twice as far as the short one. With it every case is
  within 3 ps:

  ===================  =====================  =====================
  case                 long (1 less 0)        short (1 less 0)
  ===================  =====================  =====================
  tt                   -0.473 ps              +1.507 ps
  ss_hot               -1.152 ps              +2.660 ps
  ss_cold              -1.817 ps              +2.247 ps
  ff_cold              +0.192 ps              +1.055 ps
  tt, doubled          -0.842 ps              +1.467 ps
  ss_hot, doubled      -1.476 ps              +2.717 ps
  ss_cold, doubled     -2.102 ps              +2.357 ps
  ff_cold, doubled     -0.016 ps              +1.001 ps
  crossing             -2.516 ps              +2.084 ps
  crossing, doubled    -2.777 ps              +2.173 ps
  ===================  =====================  =====================

  Without it the long route gives -0.903, -1.715, -2.343 and -0.138 ps at tt, ss_hot,
  ss_cold and ff_cold, and -1.274, -2.060, -2.666 and -0.313 ps with doubled loads
  (``signoff sim signoff/lane.toml tx_pulse``, schematic). The margins with the fix are
  0.22 ps on the long route at the crossing and 0.28 ps on the short route at ss_hot,
  both with doubled loads. The predriver's energy in the long-route tx_pulse pattern at
  tt moved from 10.910 to 10.915 fJ/b. In probed copies of both routes' decks at tt
  (scratch, schematic) the main slices' pull-up gates fall 0.18 to 0.25 ps earlier with
  it, and the pull-up gates of the post and assist slices switch up to 0.24 ps later,
  since the wider device, off in those slices, adds its capacitance to their stack. The
  post pull-up gate then follows the main one by 1.28 ps on its falling edge and 1.77 ps
  on its rising edge at tt, against 0.85 and 1.47 ps without it.
  The pull-down gates move by less than 0.06 ps. The product's own bench at the
  crossing gives the same -2.516 and -2.777 ps on the long route and +2.084 and
  +2.173 ps on the short route (``signoff sim signoff/lane.toml tx_pulse --corner
  ss_cold --at rscale=0.85 --at cscale=0.90``, schematic). The lanes and the model first
  ran with it in the whole sign-off run after this change.

Whole sign-off run after the merge
----------------------------------

One whole ``.ci/run`` on a clean clone of the merged design (schematic) left these
failures, each listed in ``signoff/pending`` with its figures. None is analysed yet.

- The model's sampling point lies 5.3 to 6.7 ps from the lane's at ss_hot and ss_cold on
  the long route and at ss_hot and ff_cold on the short route (limit 4 ps). Before the
  merge the long route gave 3.7 and 1.8 ps at ss_hot and ss_cold.
- At ss_cold the long route's edge responses end 5.5% short of the step (-2.0% before),
  the model's 1e-15 eye closes, and its eye over the lane's patterns is 37.5% too
  narrow, while the lane is error-free with a 137 mV eye. The levels deck, whose
  operating point was seen to give two different steady-one levels at tt, is the first
  suspect.
- With doubled wire loads both routes read 10 to 12 of 128 bits wrong at both slow
  corners, with the model's sampling point 8 to 21 ps from the lane's.
- The long route's split case with the far die slow puts the reference 6.8 mV below the
  steady midpoint (limit 5 mV).

Sampling skew under mismatch
----------------------------

The odd slicer samples on the falling edge of ckd and the even slicer on the falling edge
of ckbd, and each clock passes its own ``clk_deskew`` line from the far spine tap. Without
mismatch the two lines track, and the ``clock_skew`` bench gives 0.18 to 0.22 ps at every
corner (0.22 ps at tt in the run below). With mismatch the lines' own devices set the skew. The 30-seed run at tt
(``signoff sim signoff/lane.toml clock_skew --corner tt``, schematic) gives -11.68 ps at
worst and 4.83 ps sigma at code 127, against 0.35 ps sigma and -0.60 ps at worst at the
far tap, and the row ``review_v4_skew_mismatch`` allows 2 ps.

We found where the variance sits and what it would cost to size it away. The runs below
are scratch copies of the ``clock_skew`` bench at tt, not kept in the project, with the
bench's deck, seeds and draws (schematic). In the group runs every device keeps the draw
of the full run, but only the devices of one group get their offset, so the group
figures add as variances.

- **Variance by device group.** The stage inverters carry most of it, and their NMOS
  more than their PMOS. The input group holds the one-fin input inverters of both lines
  and also the input stages of both clock buffers, and the output group the lines' and
  the buffers' output stages. The buffers' share is small at 64 and 256 fins. The six
  groups add to 4.66 ps at code 127, against 4.83 ps over 30 seeds with every device,
  so the skew is close to linear in the offsets.

  =======================================  =======  ===============  ==============
  group (both lines)                       devices  code 127, sigma  code 64, sigma
  =======================================  =======  ===============  ==============
  input inverters and clock buffer inputs  8        1.41 ps          1.34 ps
  stage PMOS (Np1 to Np26, 3 fins)         52       2.35 ps          1.56 ps
  stage NMOS (Nn1 to Nn26, 3 fins)         52       3.75 ps          2.79 ps
  gate loads (Nc, 4 to 44 fins)            56       0.17 ps          0.14 ps
  code switches (Nsw, 1 to 3 fins)         56       0.11 ps          0.10 ps
  output stages and clock buffer outputs   8        0.35 ps          not run
  =======================================  =======  ===============  ==============

  Code 127 used seeds 1 to 15 and code 64 seeds 1 to 10. At code 64 the groups add to
  3.47 ps. The loads and switches hardly matter, because a threshold offset on a 37-fin
  gate load only moves the voltage at which its capacitance engages. What the offsets
  move is the current of the 3-fin stages that charge and discharge the loaded nodes,
  so the stages' share grows with the loaded delay (code 127 against code 64).
- **Scaling with fins.** Each group's sigma falls as the root of its fins. Doubling the
  fins of every stage, load and switch (attempt 2 below) took the sigma from 4.83 to
  3.65 ps, where the group figures predict 3.67 ps. The worst of 30 seeds is 2.2 to 2.6
  times the sigma in these runs, so 2 ps needs a sigma near 0.8 ps. With the input
  inverters at 16 fins and the receiver and buffers left at 0.35 ps, the stages, loads
  and switches would need about 50 times their fins. Doubling them raised the lines'
  energy from 20.06 to 36.66 fJ/b, so 50 times would cost about 1 pJ/b, beyond the
  0.6 pJ/b allowed for the whole long-route lane.
- **Sizing attempts.** Each attempt ran the 30-seed run at code 127 and a nominal run at
  code 63 (the long lane's trained code at tt) in the scratch bench, with the sixteen
  dummy deskew inputs on each phase resized with the lines' inputs. The energy is the
  bit's two lines on the deskew supply plus a sixteenth of the clock buffers, at code
  63, per bit at 16 Gb/s. Range and steps are from scratch sweeps of the deskew bench's
  deck at a subset of codes (0, 32, 64, 96 and 127 at ff_cold, and 0, 3, 4, 43, 44, 47,
  48, 63, 64, 95, 96 and 127 at the slow corners), which give 132.29 ps at ff_cold for
  the present line, as the deskew bench does.

  ====================================  ===========  =======  ===========  ==============  ==========================
  line                                  worst of 30  sigma    energy       ff_cold range   largest step, ss_hot/cold
  ====================================  ===========  =======  ===========  ==============  ==========================
  present (1-fin inputs, P3/N3 stages)  -11.68 ps    4.83 ps  26.08 fJ/b   132.29 ps       3.14 and 3.19 ps
  1: input inverters 4/4 fins           -9.98 ps     4.52 ps  +0.29 fJ/b   132.05 ps       3.12 and 3.55 ps
  2: stages, loads, switches doubled    -9.38 ps     3.65 ps  +16.65 fJ/b  137.68 ps       3.06 and 2.81 ps
  3: inputs 4/4, stage NMOS 6 fins      -5.89 ps     2.66 ps  +3.41 fJ/b   79.85 ps        1.90 and 1.91 ps
  ====================================  ===========  =======  ===========  ==============  ==========================

  Attempt 1 removes most of the input inverters' share for little energy, but the
  stages dominate. Attempt 2 confirms the scaling and is far over the energy allowance
  of 5 fJ/b, and its delay is no longer monotonic (-0.27 ps from 63 to 64 at ss_hot,
  -0.20 ps from 47 to 48 at ss_cold). Attempt 3 gives the lowest skew, mostly because the
  stronger NMOS shortens the loaded falling delay. The line then spans only 79.85 ps
  at ff_cold, which meets the 78 ps row but lies well below the 112.8 ps at which the
  first line was already too short for the coarse sweep (see Deskew line). Loads raised
  to win the range back would lengthen the delay and the skew with it. That was not
  tried.
- **Result.** No attempt meets 2 ps, and none of them was committed. The line stays as it
  was, and ``review_v4_skew_mismatch`` stays listed with -11.68 ps (best attempt -5.89 ps,
  out of range).
- **Separate code for each line.** Sizing cannot reach 2 ps within the energy budget, so
  the skew has to be trained out. Each bit would carry two 7-bit codes, one for the ckd
  line and one for the ckbd line. The deskew search already counts checker errors at
  every code, and splitting the count by slicer (even and odd bit positions of the
  deserialised word) lets one sweep find both windows, so training takes no longer. Each
  line then sits at the centre of its own slicer's window, within half a step (up to
  1.6 ps at the slow corners) whatever the mismatch. The cost is a second deskew search
  and 7-bit code register for each of the 17 bits in the logic, an error count split by
  slicer, 14 code pins on ``rx_bit``, a clock table and sampling point per slicer in the
  model, and up to about 12 ps more range (the worst seed's skew) for the mismatch
  itself. The lines' energy does not change, because the codes are static. The row
  would then judge the skew left at the trained codes rather than at one shared code.

Cost of the sign-off run
------------------------

The whole run costs about 360 CPU minutes. signoff runs one job per bench, corner and
``at`` case, eight at a time, so the wall time is about an eighth of that plus the tail
of the last long jobs. The 18 lane runs hold two thirds of it. We timed one job of every
other bench alone with ``signoff sim signoff/lane.toml BENCH --corner CORNER -j 1``
(schematic, user and system time of the whole command, on a machine shared with other
runs), and the lane and model figures come from the CPU figures that those benches print.

.. list-table::
   :header-rows: 1

   * - bench
     - jobs
     - CPU minutes a job
     - CPU minutes
   * - lane_long, lane_short
     - 18
     - 12.3 to 14.1 (block benches 4.3, training 0.5, 160 bits at 2.8 to 3.5 s)
     - 220 to 255
   * - model
     - 4
     - about 8.5 (both routes, one deskew run)
     - 34
   * - slicer_offset
     - 4
     - 8.8 (tt)
     - 35
   * - deskew
     - 3
     - 7.2 (tt)
     - 21
   * - clock_skew
     - 4
     - 5.4 at tt with the 30 seeds (4.4 of it), about 1.0 elsewhere
     - 8.4
   * - slicer_latch
     - 4
     - 1.8 (tt) to 2.9 (ss_cold)
     - 9
   * - tx_pulse
     - 8
     - 0.67 (tt)
     - 5.4
   * - slicer_decision
     - 2
     - 0.65 (ss_hot)
     - 1.3
   * - divider_phase
     - 1
     - 0.25 (tt)
     - 0.25
   * - channel
     - 1
     - 0.15
     - 0.15
   * - logic
     - 1
     - not measured
     -

The lane job in that table is the long route's split case with the far die slow at tt:
240 CPU seconds of block benches and training, then the 1,741-device transient at 3.55
CPU seconds a bit (``lane_long`` with ``--at vdd=0.735 --at rscale=0.85 --at
tx_vdd=0.665 --at tx_rscale=1.15``).

Operating points
~~~~~~~~~~~~~~~~

Plain Newton never solves the slicer's operating point, so ngspice fell back to gmin
stepping on every run, which took a third to a half of each short slicer run. Source
stepping alone (``gminsteps=0 noopiter``) reaches the same point within a few microvolts
in far fewer iterations. The slicer decks of the block benches and of the offset and
decision benches, and the pulse bench's decks, now use it. The reference table and the
lane's start already used source stepping and now skip plain Newton before it. Skipping
plain Newton while keeping gmin stepping saved nothing. KLU saved nothing on the block
slicer, slicer-latch, pulse and clock-skew decks and made the offset bench's sessions a
fifth slower, so those decks keep the solver they had.

.. list-table::
   :header-rows: 1

   * - run
     - CPU s before
     - CPU s after
     - figures
   * - ``slicer_offset --corner tt``
     - 530
     - 220
     - Every trim code is the same. 13 of the 90 trimmed thresholds moved by one 0.5 mV
       bisection step, which took worst_untrimmed_mv from 56.03 to 56.53 mV.
       worst_trimmed_mv (8.789) and trim_span_mv (60.411) did not move, and the worst
       trim current went from 74.99 to 74.98 nA.
   * - ``slicer_offset --corner ff_cold``
     - 468 (earlier code, see Slicer)
     - 171
     - All rows met over the 30 seeds.
   * - ``slicer_decision --corner ss_hot``
     - 39.1
     - 38.9
     - Thresholds moved by at most one 0.06 mV bisection step and the decision time from
       25.53 to 25.49 ps.
   * - characterise_slicer, long route, tt split-die netlist (far die slow)
     - 78
     - 27 to 34
     - Aperture within 0.001 fs, decision time within 0.001 ps and trim offsets within
       2.5 uV, with the same offset. The lane trained the same four codes.
   * - the same at ss_cold (0.665 V, 0 C)
     - 60
     - 28
     - Aperture within 0.001 ps. The decision time went from 15.39 to 15.34 ps and the
       offset from 5.83 to 5.95 mV (two bisection steps).
   * - ``tx_pulse --corner tt --at wire_scale=1``
     - 40.1
     - 29.7
     - Every width the same to 1 fs.
   * - reference table, 32 codes, split-die netlist at tt, ss_hot, ss_cold and ff_cold
     - 5.3 to 8.0
     - 2.7 to 3.5
     - vref within 55 nV at every code.

The decision benches move by a bisection step where a threshold lies within the operating
point's own tolerance of a midpoint, which both methods have alike. The slicer
characterisation ran outside signoff on the netlist of the split-die lane run, with the
reference pads held at 0.45 of vdd over two. Inside that lane run the slicer part took
33 s of wall time against 65, the trained codes and every lane figure were the same, and
the bench's CPU figures (236.0 s for block benches and training, 3.715 s a bit) show
more of the machine's load than of the change (239.7 s and 3.554 s a bit before, for an
identical lane deck). The lane's start values from the front end's operating point moved
by at most 0.6 uV without plain Newton, and a rerun of that lane deck with them gave the
same 7,660 time points and every figure the same.

Deskew sweep and slicer-latch deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The deskew bench's 82 ns sweep now runs with KLU, which the shared control block
  already had. At tt the bench took 399 CPU seconds against 429 with the same four
  figures (``deskew --corner tt``), and a copy of the sweep took 386, with every delay
  within 0.3 fs of the one before. A 2 ps step limit would have halved it, but
  it moved single delays by up to 1.4 ps and the largest step from 2.58 to 2.77 ps, so
  the 1 ps limit stays.
- The slicer-latch deck gave no step limit, so ngspice held every step to its 0.5 ps print
  step (8,712 points for 4.1 ns). A 1 ps limit took the deck from 125 to 84 CPU seconds at
  tt and from 172 to 86 at ss_cold. All 32 cases kept their decisions, and every latch
  and demux output was the same. Edges moved by at most 0.12 ps and held levels by at
  most 0.11 mV, and two outputs sampled 50 ps after a 5 mV decision at ss_cold, still
  rising, read 631 and 650 mV in place of 613 and 647 mV. The deck prints
  wrong_decisions = 1 at tt and 3 at ss_cold before and after, which no row judges.

Lane transient
~~~~~~~~~~~~~~

The lane's cost is set by its Newton iterations, about four a time point, and 87% of it
went to device evaluation in the 3 ps run below. Neither a longer step limit nor a
looser tolerance cut the iterations by much.
We reran the transient of the split-die case above with its trained codes and start,
and judged each setting by the eye height (0.5 mV), eye width (0.005 UI), the even
sampling point against the eye centre (0.3 ps) and every bit decision.

.. list-table::
   :header-rows: 1

   * - setting
     - iterations
     - CPU s
     - eye height
     - eye width
     - sampling point
   * - 2 ps step, reltol 1e-3 (kept)
     - not counted, 7,659 points
     - 569
     - 132.94 mV
     - 0.7656 UI
     - -1.639 ps
   * - 2.5 ps step
     - 28,045
     - 615
     - -0.44 mV
     - +0.0156 UI
     - +0.589 ps
   * - 3 ps step
     - 26,795
     - 479
     - -0.78 mV
     - +0.0156 UI
     - +0.287 ps
   * - reltol 2e-3
     - 28,581
     - 561
     - -0.08 mV
     - 0
     - +0.085 ps

All 128 decisions were the same in every run, and the CPU times shifted with the
machine's load by more than the settings moved them. Both longer limits move the eye
width by one step of its 1/64 UI grid and the height or the sampling point past its
bound. reltol 2e-3 took 1.4% less time, inside the load's scatter. The lane therefore
keeps its settings.

The start-up was not cut either. The reset release at 1 ns and RX_VALID at 1.8 ns could
move one ck2 period earlier and save 8 of the 160 bits, but the eye would then be read
over other aggressor bits, and the divider would be released on a clock that has not
settled to 1 ps. That was not run.

Order of the jobs
~~~~~~~~~~~~~~~~~

signoff's help does not say in which order it starts the jobs, so the ``[[bench]]``
order in ``signoff/lane.toml`` is left as it was.

After these changes the run should cost about 315 CPU minutes, about 40 minutes on eight
cores before the tail and about 160 on two, over CI's 120. That estimate adds the
savings above to the table and has not been checked in a whole run. The lane runs then
hold about 230 of the 315 minutes. Each lane run repeats the block benches of its route
and corner (about 3.7 CPU minutes), which the model bench also runs at the four corners.

Clock table against the lane
----------------------------

The model's sampling instant at each deskew code (``sample_even_s``, ``sample_odd_s``) is
the clock deck's instant at the anchor code 64 plus the line's delay at the code less its
delay at 64, from a line bench. The logic trains the deskew code on that table, and the
lane bench compares the model's trained sampling point with the lane's (limit 4 ps).

We took the lanes of the last whole run at the failing slow corners and ran the clock
deck of the same run at the trained code. This and the line decks below are scratch runs
of the block benches' own decks, with the code or the line's source changed (schematic).
The lane's deskewed clocks are measured against the steady ck8 grid, because the lane's
first ck8 edge comes 3.9 ps early while its supplies ramp (``lane_compare`` is not
affected, since the launch cancels there).

.. list-table::
   :header-rows: 1

   * - lane run
     - trained code
     - lane less clock deck
     - clock deck less table
   * - lane_short, ss_hot
     - 61
     - 0.13 ps
     - 3.71 ps
   * - lane_short, ss_hot, doubled wire loads
     - 32
     - 0.96 ps
     - 18.05 ps
   * - lane_long, ss_cold
     - 30
     - 0.57 ps
     - 2.00 ps

The clock deck follows the lane, so the table was wrong, and the line bench was the cause.
It drove ``clk_deskew`` through two kit cells with full-swing 10 ps edges. The far spine
tap swings 0 to 0.658 V with a 16.5 ps fall at ss_hot, and only 0.042 to 0.581 V with a
31.8 ps fall and 68.5 ps of every 125 ps low with doubled wire loads. The line's delay
steps depend on its input: with doubled loads at ss_hot the line inside the clock deck
took 253.2 ps at code 32 and 277.9 ps at code 64, the kit-cell bench 250.0 and 292.7 ps.
Replaying the tap's recorded waveform into the line bench gave 253.0 and 276.7 ps.

The line bench now replays one recorded period of the far ckb tap from the clock deck,
so the clock deck runs first:

- The period starts half way through a high phase and keeps only the samples that a
  straight line would miss by 10 mV (about a dozen a period). With every 0.5 ps sample the
  source's breakpoints tripled the run's time points.
- With the replayed tap the second edge after a code change is still up to 1.6 ps off the
  settled delay at ss_hot (6.6 ps at code 64 with doubled loads), and the third within
  0.3 ps, so each code gets two conditioning periods. Gray-code order with one
  conditioning period was tried and missed by up to 1.7 ps.
- Codes 0 and 127 come from the first run, which sizes the sweep's slots, because there
  they also come first and switch no load off.
- A sweep of all 128 codes on the tap at ss_hot shows uneven low bits. Above each
  multiple of four the line steps about 0.8, 2.9 and 0.8 ps, and the carry into bit 2
  steps -0.94 to +0.4 ps (63 to 64 is 0.94 ps backwards, 99 to 100 0.50 ps), while
  119 to 120 steps 5.3 ps. A straight line between every fourth code missed by up to
  2.96 ps (rms 0.71 ps). Codes 65 to 67 are now measured as well, and every group of
  four adds their steps above 64 to its own base, which misses by up to 1.47 ps (rms
  0.50 ps). Only the multiples of four and both ends must rise with the code.
- The clock deck now stops half a period after the measured launch edge plus a 300 ps
  bound on the path and a 400 ps bound on the line. It no longer waits for a power
  window after the deskew edge, since that window starts at the launch edge.
- The model bench measures the line once, on the tap of the route it characterises
  first (long), and the short route uses the same table. Each lane run measures its own.

The lanes below were run with ``signoff sim signoff/lane.toml lane_short --corner ss_hot``
and the same for the other routes and corners (schematic). The clock column is the lane's
deskewed ckb less the model's table at the trained code, from the lane's own waveform.
These lanes ran with a 5 mV tolerance on the replayed period and a 30 ps slot margin.
Raising the tolerance to 10 mV and cutting the margin to 15 ps afterwards moved the
line's delays at ss_cold by 0.10 to 0.17 ps, nearly alike at every code, and the lanes
were not rerun.

.. list-table::
   :header-rows: 1

   * - lane run
     - errors
     - model sampling error
     - before
     - trained code
     - clock
   * - lane_short, ss_hot
     - 0 of 128
     - 3.65 ps
     - 6.74 ps
     - 60
     - 1.06 ps
   * - lane_long, ss_hot
     - 0 of 128
     - 3.59 ps
     - 6.45 ps
     - 59
     - 0.69 ps
   * - lane_long, ss_cold
     - 0 of 128
     - 4.49 ps
     - 5.28 ps
     - 75
     - 1.79 ps
   * - lane_short, ff_cold
     - 0 of 128
     - 4.43 ps
     - 5.68 ps
     - 35
     - -0.24 ps
   * - lane_long, ss_cold, doubled wire loads
     - 10 of 128
     - 4.72 ps
     - 8.33 ps
     - 35
     - 1.04 ps
   * - lane_short, ff_cold, doubled wire loads
     - 0 of 128
     - 9.13 ps
     - not read
     - 65
     - 1.56 ps

The table now follows the lane's clock within 1.8 ps at every trained code. The replayed
line came within 0.13 ps of the clock deck's at code 64 at ss_hot but 0.82 ps short at
code 61, and 0.69 ps long at code 64 at ss_cold, and the lane's clock is 0.1 to 1.0 ps
later than the clock deck's, which together make up that remainder. The rest of the
model error is the data path's. Against the launch edge the model's eye centre
lies later than the lane's by 2.6 ps (short, ss_hot), 2.9 ps (long, ss_hot), 2.7 ps
(long, ss_cold), 4.7 ps (short, ff_cold) and 7.6 ps (short, ff_cold, doubled wire loads).
That part comes from the edge responses and is not changed here, so the long route at
ss_cold and the short route at ff_cold still miss the 4 ps limit.

At ss_cold with doubled wire loads the long route still reads 10 bits wrong, all ones read
as zero on q0 and q4, the same bits as at code 39 before the fix. The sampling point sits
6.0 ps from the lane's eye centre, so the errors come from the latch and demux timing noted
under "Whole sign-off run after the merge", not from the trained code.

The table's two parts were timed side by side on the decks of the long route at ss_cold,
the old code against the new one, with the same load on the machine (CPU seconds of
ngspice):

.. list-table::
   :header-rows: 1

   * - part
     - before
     - after
   * - line sweep (``cpu_deskew_s``)
     - 59.2
     - 78.8
   * - clock deck (``cpu_clock_s``)
     - 62.4
     - 53.2

Each lane run measures its own line and pays about 10 s more. The model bench measures
the line once for both routes, as before, so its cost does not change. A whole run with 18
lane runs is about 3 CPU minutes dearer, so the goal of a cheaper run is not met. The
sweep's third pulse and the three extra codes cost most of it.

**The line drops the clock at ss_hot with doubled wire loads.** On that tap the line
passes the clock only at low codes. In the clock deck at code 69 ckd never crosses
vdd/2 (it peaks at 0.13 V) while ckbd still passes, and at code 100 both stay flat. In
the line bench codes 64 to 79 step back by up to 9.8 ps, and from code 80 one of four
pulses leaves. The high phase at the tap is 56.5 ps, and the heavily loaded nodes shrink
it to nothing. At ss_cold with doubled loads every code passes (348.9 ps at 127). The
characterisation now stops there with "deskew code 127: 1 of 3 falling edges leave the
line within the slot" on both routes, where the kit-cell bench had given delays at codes
for which the lane has no clock. The fix belongs to ``clk_buffer``, the spine or
``clk_deskew``, and is not made.

Edge responses at the slow corners
----------------------------------

The model takes each route's edge responses from the data bench and its steady zero and
one from two operating points of the levels deck, and the logic trains its codes on that
model. After the merge, the long route's edges at ss_cold ended 5.5% short of the step.
The model's 1e-15 eye closed there, and its eye over the lane's patterns came out 37.5%
too narrow, while the transistor lane was error-free with a 137 mV eye. Separately, the
split-die case with the far die slow trained its reference 6.8 mV below the steady
midpoint. We traced this to three faults, two in the block benches and one in the model.

- **False steady one at ss_cold.** The levels deck solved its operating points with
  ngspice's default sparse solver, while every transient deck uses KLU. At ss_cold the
  sparse solver returned a steady one of 273.64 mV on the long route. Printing the victim
  line's nodes showed no current in sections 4 to 11 (equal voltages across their 0.5 ohm
  series resistors), so that solution is not a solution of the circuit. KLU gives
  265.23 mV with 2.27 mV across every section, and a copy of the data deck that holds the
  ones for 9.3 ns settles at 265.22 mV (scratch runs, ss_cold, schematic). Before the merge
  the same deck solved to 265.2 mV. The merged reference and slicer changed the solver's
  pivoting, and the one moved 8.4 mV, or 3.5% of the step. With the same netlist the two
  solvers agree within 1 uV at tt, ss_hot and ff_cold and at the split-die case at tt. The
  deck before the merge had given that split case a one 1.0 mV high (231.58 against
  230.55 mV). The levels deck now runs KLU.
- **The slow part is the line.** While the rising edge climbs at the receiver, the
  transmit pad falls (319.7 mV 1.4 ns after launch, 315.2 mV settled), as the skin-effect
  ladder's 1.2 ns branch lets the line's resistance fall to its DC value. The branch's
  time constant does not follow the silicon corners, and the tails fitted to the edges
  are 1.20 to 1.23 ns at all four corners, where the rising tail at ss_cold had been held
  at the 2000 ps bound. Against the right level the long edges ended 1.9 to 2.8% short
  after 11 ck8 periods, the ss_cold figure being -2.0%, as before the merge.
- **Longer window on the long route.** The long route now holds each edge for 16 ck8
  periods (2 ns). The data run's simulated time grows from 3.265 to 4.515 ns, its
  stored points from 1949 to 2688, and its ngspice CPU time at ss_cold from 37.1 to
  47.1 s (the two decks run side by side). The model bench's data part (the levels, the
  clock pads' levels and the data run) took 60.0 s at ss_cold in the whole sign-off run
  and 68.4 s with the longer window. The short route keeps 5 periods.
- **Level check.** The data bench now extrapolates the level that the rising edge
  approaches from its means over three ck8 periods 2 periods apart (Aitken's method) and
  stops when it differs from the levels deck's step by more than 1.5%. On the ss_cold run
  the extrapolated level lies 0.03% from the KLU step after 16 periods and 0.56% after 11,
  and 3.6% from the false one.
- **Fold of the sampling phase.** The model folds each slicer's sampling instant onto one
  UI. It had folded it at the isolated rising edge's mid-level crossing, but in PRBS7 an
  edge that follows a short run starts short of its steady level and crosses earlier.
  The median crossing of the pattern's edges lies 3.0 to 3.6 ps before the isolated
  edge's on the long route and 1.9 ps before it on the short route at tt. A code in that
  gap sampled the next bit, and the model read every transition wrong where the slicers
  read them right (64 wrong of 127 against none, split case at tt, at 1% of a UI before
  the isolated crossing). The vertical scan's balance, which runs at the first code left
  of the deskew window with 16 errors, therefore ran on the lower edge of the open eye
  and trained the split case's reference at code 7 (125.3 mV) against a model midpoint
  of 131.1 mV. The model now folds at the median crossing of the pattern's edges.

The figures below come from ``signoff sim signoff/lane.toml model --corner C``
(schematic) with the KLU levels and the longer window, at tt with the new fold as well.
At the other corners the codes with the new fold come from the same parameter sets,
trained again and budgeted as the model bench does, since the fold changes neither block
bench.

.. list-table::
   :header-rows: 1

   * - long route, model bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - edge end against the step (rise, fall)
     - -1.40%, -1.41%
     - -1.14%, -1.16%
     - -1.20%, -1.21%
     - -1.70%, -1.69%
   * - before (whole sign-off run)
     - -2.35% worst
     - -1.93% worst
     - -5.47% worst
     - -2.82% worst
   * - eye height and width at 1e-15
     - 68.0 mV, 0.472 UI
     - 47.3 mV, 0.376 UI
     - 53.9 mV, 0.407 UI
     - 78.9 mV, 0.492 UI
   * - timing margin
     - 0.158 UI
     - 0.058 UI
     - 0.113 UI
     - 0.135 UI
   * - trained deskew and reference codes, new fold
     - 63, 15
     - 61, 15
     - 29, 16
     - 40, 19
   * - the same, old fold
     - no link
     - 61, 15
     - 29, 16
     - 40, 17

The timing margins are the whole sign-off run's except at ss_cold, where it was
-0.169 UI. The remaining shortfall against 0.2 UI is the clock-line crosstalk (4.7 to
5.5 ps), which the edges do not move. The short route's codes move only at ss_hot, where
the reference code goes from 5 to 1.

- **Training at tt with the old fold.** With the longer window and the old fold the
  logic's training at tt found no deskew window on bits 13 and 14, and it failed in the
  same way on the committed typical set with only its falling edge replaced by one within
  0.07 mV of it (scratch training runs). With the new fold, where the error count no
  longer jumps, both sets train at tt as the committed set does (deskew code 63,
  reference code 15).
- **Logic bench against the fold and the window.** The longer window changes the typical
  long-route parameter set that the logic bench reads. We ran ``signoff sim
  signoff/lane.toml logic`` from scratch copies with each combination. On the committed
  sets with the old fold, 3 of 10 cases fail as listed in ``signoff/pending``. The new
  fold on the committed sets, or the new long set with the old fold, fails 5 (adding
  routes_prbs and route_change, with no deskew window on bits 1 and 15, or 13 and 14).
  The new long set with the new fold fails the same 3 cases as before, each now on bit 15
  alone. The typical sets must therefore be made again with the fold.

The lanes below ran with all three changes (``signoff sim signoff/lane.toml lane_long
--corner C --at wire_scale=1`` and the split case's own ``--at`` values, schematic). The
ss_cold lane ran before the fold changed, and its codes are the ones the new fold trains.

.. list-table::
   :header-rows: 1

   * - long route lane
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - split, far die slow, tt
   * - errors, eye height and width
     - 0 of 128, 162.3 mV, 0.813 UI
     - 0 of 128, 119.9 mV, 0.891 UI
     - 0 of 128, 137.4 mV, 0.813 UI
     - 0 of 136, 176.0 mV, 0.813 UI
     - 0 of 128, 132.9 mV, 0.797 UI
   * - model against lane: height, width, sampling point
     - 0.3%, 1.9%, 2.4 ps
     - 4.6%, 5.3%, 6.5 ps
     - 2.1%, 1.9%, 4.1 ps
     - 0.7%, 1.9%, 0.7 ps
     - 0.0%, 2.0%, 2.8 ps
   * - trained deskew and reference codes
     - 63, 15
     - 61, 15
     - 29, 16
     - 40, 19
     - 74, 11
   * - reference less the steady midpoint
     - -2.4 mV
     - -2.0 mV
     - -1.5 mV
     - +0.6 mV
     - -2.8 mV

Before these changes the ss_cold lane's model eye had been 12.1% low and 37.5% narrow
with its reference 11.5 mV below the midpoint, and the split case had trained code 7 and
sat 6.8 mV below it. With the KLU levels and the longer window but the old fold the split
case still trained code 7 (-6.83 mV), so its offset came from the fold alone. The model's
sampling point still lies 6.5 ps from the lane's at ss_hot and 4.1 ps at ss_cold (limit
4 ps), which these changes do not address.

Whole sign-off run after the second merge
-----------------------------------------

The deskew search's crossing sums, the repair after the vertical scan, the cheaper
operating points, the replayed far tap, the KLU levels with 2 ns long-route holds, the
model's fold at the pattern's crossing and the widened predriver device were merged, the
typical parameter sets were made again, and one whole ``.ci/run`` ran on a clean clone of
commit c94a6a3 (schematic, 48 min 44 s on 8 cores, 40.7 minutes of spec runs and 7.7 of
faults).

- Every plain-load lane is error-free at all four corners on both routes, and so are the
  four split-die cases and both routes at tt with doubled loads.
- Met now, after the last run's misses: ``model_sampling_long`` (2.2, 3.5, 3.0 and 0.1 ps
  at tt, ss_hot, ss_cold and ff_cold), ``model_eye_width_long`` (1.9% at worst),
  ``review_r11_cursor_sum_long`` (-1.16 to -1.70%) and
  ``review_s1_long_slow_far_reference`` (+1.6 mV).
- Still open: ``timing_margin_long`` (0.051 UI at worst, at ss_hot), and
  ``model_sampling_short`` at ff_cold (4.70 ps).
- New misses: ``review_s1_short_slow_far_reference`` at +5.84 mV (-2.2 mV in the last
  run), and one logic case, ``centring_sweep``, whose trained code lies 2.1 ps from the
  model's noise-free window centre at a 37.5 ps shift on the remade typical sets. The
  window-edge fault then cannot be judged. Neither is analysed yet.
- With doubled loads at ss_hot both lanes stopped in their block benches. The short
  route stopped in the deskew line's sweep, where the line drops the clock. The long
  route stopped earlier, in a slicer deck whose operating point source stepping alone
  did not solve. Gmin stepping solves that deck, so a failed slicer deck is now run
  again with it (commit after c94a6a3), and the long route then stops in the same sweep
  as the short one (``signoff sim signoff/lane.toml lane_long --corner ss_hot --at
  wire_scale=2``, schematic). Neither lane gives a figure there, so the two
  goals of the change that need ss_hot figures have no value.
- With doubled loads at ss_cold the long route read 10 and the short route 9 of 128
  wrong, every one a 1 read as 0 on q0 or q4, as before the table was remade.

The job folders of that run hold about 286 CPU minutes of jobs. The four split-die lane
runs started last, after 26 to 28 minutes, and for the last 12 minutes of the spec runs
only four jobs were left. Their rows now come first among the project's rows in
``signoff/lane.toml``, because a whole run seemed to start jobs in the order of the rows
that name them. No whole run has checked that.


``make lane`` on a fresh clone with an empty HOME ran its seven runs in 26 minutes
(three at a time), but its table step stopped, because ``signoff sim`` at tt now also
runs the split-die cases that rows name there, and the table refused a bench with
three tt folders. It now reads the plain-load folder alone, and on that clone's runs
it printed the typical table (long route 0 of 128 wrong, 162.3 mV; short route 0 of
128 wrong, 454.7 mV; schematic). ``make test`` passed on the same clone.

Short route: sampling point at ff_cold and the split-die reference
------------------------------------------------------------------

Two short-route rows missed in the whole sign-off run on c94a6a3:
``model_sampling_short`` at ff_cold (4.70 ps) and
``review_s1_short_slow_far_reference`` (+5.84 mV). We re-measured both from that run's
folders (``lane_short`` at ff_cold and at tt with the far die at 0.665 V and +15%, and
the other plain-load corners for comparison). The lane figures come from the run's
waveform files (schematic). The model figures come from ``lane_compare.model_wave``,
``model.eye`` and ``model.link`` on the run's parameter sets and patterns (model). Both
were evaluated by scratch scripts on a 0.25 ps grid of sampling instants, counted from
a launch on the steady ck8 grid. No lane was simulated again. The training was repeated
once on the split case's parameter set with the lane model's codes logged at every call,
and it gave the run's codes again (deskew 70, reference trim 8).

Sampling point at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's edges and the table are right. The miss comes from the eye centre that
``measure_eye`` reports, which is the instant of the largest vertical opening. At ff_cold
the eye's top is flat, so single patterns that the model gets wrong by 10 to 18 mV move
that instant by several picoseconds.

- The model's transitions cross the mid-level (367.5 mV) where the lane's do. Lane less
  model, the rising edges differ by +0.08 ps at the median (-1.12 to +2.22 ps, 33 edges)
  and the falling edges by -0.32 ps (-1.22 to +1.16 ps, 32 edges). Bits launched on the
  rising and on the falling ck8 edge differ by less than 1 ps.
- The table matches the lane's clock. The even slicer's instants lie 0.00 ps (median,
  2.2 ps spread) from the launch plus ``sample_even_s`` at the trained code 35. At tt,
  ss_hot and ss_cold they lie 0.69, 0.54 and 1.55 ps from it.
- The fold of ``model.pda.sampling_phase`` plays no part. ``lane_compare`` folds the
  distance around each eye centre itself, and the trained phase (0.514 UI after the data
  crossing) lies far from the fold at -0.006 UI.
- The openings of both eyes peak 6.25 ps apart, while their widths at the threshold agree.

==========================  =================  =========================  ===================
eye at ff_cold              largest opening    within 5 mV of the peak    open at threshold
==========================  =================  =========================  ===================
lane (schematic)            103.00 ps          100.75 to 105.00 ps        76.75 to 130.50 ps
model                       109.25 ps          104.25 to 111.75 ps        77.00 to 130.75 ps
==========================  =================  =========================  ===================

Times are counted from the launch. The model's open interval is taken at the trained
reference. The trained sampling instant lies at 104.38 ps, 0.76 ps after the centre of
the lane's open interval (103.62 ps), so the training placed it well. At 103 ps the
model's highest zero is bit 54 (``11111[0]10``) at 84.4 mV, where the lane has 71.9 mV,
and the lane's highest zero is bit 146 (``00001[0]10``) at 75.9 mV, where the model has
57.6 mV. The first follows a long run and the second a single 1, whose edges the assist
segments shape differently. The two held edge responses (0.625 ns each) cannot carry
both.

The launch in ``lane_compare`` has a fault of its own. ``launch_grid`` takes the first
rising crossing of ck8, which comes at 0.07 ps while the supplies ramp and lies 2.75 ps
before the steady grid (2.75 to 3.88 ps in the five short-route runs we checked). The
launch cancels to first order, but the model's eye is searched on a phase grid fixed to
the bench's first bit and the aggressors stay in bench time. Moving the launch onto the
steady grid moves the model's distance from -3.14 to -4.30 ps at ff_cold.

We propose three changes in ``lane_compare``, with the row unchanged.

- Compare the centres of the two eyes' open intervals at the threshold, not the instants
  of their largest opening.
- Measure the model's eye at the trained reference rather than at ``reference_v``. The
  middle code lies 15 to 16 mV above the trained one at the short route's plain-load
  corners.
- Take the launch grid from a ck8 rising edge after the supplies have settled, for
  example the last one before ``RX_VALID``.

Expected row values with all three, estimated on the 0.25 ps grid (schematic against
model), are given below. The figures from ``measure_eye`` will differ by up to about a
phase step (0.98 ps).

==========  ==================  ============================
corner      centre at the peak  centre of the open interval
==========  ==================  ============================
tt          3.94 ps             0.69 ps
ss_hot      2.29 ps             1.79 ps
ss_cold     2.30 ps             2.55 ps
ff_cold     6.25 ps             0.25 ps
==========  ==================  ============================

The first column uses the same grid and launch, so it differs from the run's row (1.98,
3.45, 3.26 and 4.70 ps). A model whose edges depend on the run length before them would
also fix the peak, but would cost a data run for each run length.

Split-die reference
~~~~~~~~~~~~~~~~~~~

The suspicion holds. The short route's pattern crosses above its steady midpoint, by
4.8 mV in the lane and 7.2 mV in the model for this case, and the scan on the model found
about the model's crossing. At the other runs the scan balanced at phases where the
level is lower, which hid the same bias.

The row is the sum of three parts, all from the split run at tt (far die at 0.665 V and
+15%, near die at 0.735 V and -15%).

- The scan on the model put the reference at code 8 (343.46 mV), 7.12 mV above the
  model's midpoint as the row defines it (336.34 mV, model).
- The lane's reference averages 341.60 mV, 1.86 mV below the reference bench's value
  at code 8 (schematic).
- The lane's midpoint (335.75 mV, schematic) lies 0.59 mV below the model's.

The logged training shows where the scan balanced. No reference code at the trained
phase erred, so the scan moved left from the window's edge (code 50). At code 45 it
counted 16 errors at the middle reference, and its binary search there tried codes 16,
8, 12, 10 and 9 and kept 8. Code 45 samples 86.8 ps after the launch. The pattern's
edges cross 4.4 to 5.3 ps earlier, at 81.5 ps (lane, median of both edge types) and 82.4
ps (model). At the crossing the lane's rising and falling edges meet at 340.0 mV
(schematic) and the model's at 339.5 mV (model), 4.2 and 3.2 mV above the midpoints,
taking the median crossing time of each edge type. For the model's isolated edges the
rise and fall sum to +7.7 mV at the crossing, which lifts their meeting point by 3.8 mV.
For a linear channel that sum is zero.

Away from the crossing the level that balances ones and zeros over one pattern period
moves fast. Between 78 and 87 ps after the launch it lies between 338 and 354 mV in the
lane (schematic) and between 340 and 354 mV in the model. By 90 ps it has risen to
395 mV (lane) and 391 mV (model). At code 45 the count is also shallow. Over a long run
the model reads 64.6 ones in 127 at code 0 and 59.5 at code 16, about 0.3 ones a code.
During training, 128-decision windows in one slot at a single code held 57 to 65 ones at
code 16 and 60 to 65 at code 8, so noise and jitter move the result by several codes.

Summing the ones over a band of phases removes the dependence on the stop phase. Over 32
ps centred on the model's pattern crossing, the balance lies above the midpoint at every
run (table below). In the split case the scan's code 8 (343.46 mV) lies within 0.1 mV of
the model's summed balance (343.54 mV), so the stop phase and the window's noise gave
about the crossing level there. At the other short-route runs the scan ended 3 to 10
codes below the summed balance, at codes 0 to 4 (-1.83 to +1.13 mV, and -5.52 mV at
ff_cold, where no row applies).

===================================  =============  =====================  ====================
lane_short run                       row now        crossing, lane         crossing, model
===================================  =============  =====================  ====================
tt, far die 0.665 V and +15%         +5.84 mV       +4.78 mV               +7.19 mV
tt, far die 0.735 V and -15%         +1.13 mV       +7.53 mV               +10.42 mV
tt                                   -1.83 mV       +5.64 mV               +8.98 mV
ss_hot                               -1.53 mV       +0.68 mV               +2.01 mV
ss_cold                              -0.02 mV       +2.72 mV               +6.75 mV
ff_cold                              -5.52 mV       +3.13 mV               +8.12 mV
===================================  =============  =====================  ====================

The crossing columns give the phase-summed balance less each one's own midpoint
(schematic and model). The model's crossing lies 2.7 to 4.9 mV above the lane's, because
its two edge responses overstate the rise and fall asymmetry for edges that follow short
runs. The reference follows the clock pads' average, and on the short route the bottom of
its trim span lies only 0 to 6.6 mV below the lane's midpoint (at the lane's reference),
so ss_hot and ss_cold train to code 0.

The row stays, so the fix belongs in the scan, and it needs two steps.

- The balance must be summed over a band of phases that covers the whole crossing (about
  32 codes around the code where the errors start), so that the result no longer depends
  on the stop phase. Alone this raises the rows. Trained on the model, the split case
  stays at code 8 (+5.8 mV), and tt and the other split case would reach +6.4 and
  +8.0 mV.
- The scan must then step down by the crossing's height above the midpoint, as a route
  setting in the receive registers. With 5 codes on the short route and the model
  training, the estimated rows are +0.47 mV for this case, +3.11 mV for the other split
  case, +1.27 mV at tt, -1.53 mV at ss_hot (code 0, unchanged), +0.98 mV at ss_cold and
  -0.07 mV at ff_cold.

These estimates assume that the lane's reference lies as far from the reference bench at
every code as it does at the trained one (1.57 to 2.28 mV below). The correction is sized
on the model, whose crossing lies higher than the lane's. A scan on the lane's own
waveform with the same 5 codes would end between -2.8 and +0.2 mV at five runs, but at
-5.5 mV at ff_cold. The model's edges should therefore be fixed first, and the correction
then sized on the lane. With 4 codes the lane's own scan would end between -4.4 and +1.1
mV at all six runs. The long route's rows meet without any correction, and its setting
stays at 0.

Clock at the far tap with doubled loads
---------------------------------------

With every wire load doubled at ss_hot, the block benches' deskew deck lets only 1 of 3
falling edges out of the line at code 127, so neither lane gives a figure there. We traced
the clock from the receiver to the line's output in scratch copies of the short route's
clock deck (``blocks_clock_short.sp`` of the whole run on commit c94a6a3, at each corner's
own run folder), with more nodes probed and the deskew code held fixed, each run once with
``ngspice -b`` (schematic). Low time is the time below vdd/2 in a 125 ps period, averaged
over the last four periods of the 2 ns run, and the edges are 20 to 80% of each node's own
swing.

Where the duty goes
~~~~~~~~~~~~~~~~~~~

The table gives each node's swing and low time at code 64 (the deck's own code). The
line's nodes s0, s13 and the output ckd are the first, middle and last of its chain.

  ============================== ========================= ========================= =========================
  node                           ss_hot, doubled loads     ss_cold, doubled loads    ss_hot, plain loads
  ============================== ========================= ========================= =========================
  receiver output (ckr)          -0.01 to 0.68 V, 63.5 ps  -0.02 to 0.68 V, 63.4 ps  -0.01 to 0.68 V, 63.4 ps
  buffer first stage (mid)       -0.01 to 0.68 V, 61.6 ps  -0.01 to 0.68 V, 61.8 ps  -0.01 to 0.68 V, 61.7 ps
  spine near end (tap 0)         0.013 to 0.623 V, 66.6 ps 0.006 to 0.640 V, 65.4 ps -0.007 to 0.671 V, 64.3 ps
  tap 0 fall, rise               19.0, 24.5 ps             17.3, 22.1 ps             12.9, 16.9 ps
  far tap (ck)                   0.041 to 0.583 V, 68.3 ps 0.033 to 0.604 V, 66.9 ps -0.001 to 0.660 V, 64.8 ps
  far tap fall, rise             25.6, 28.0 ps             24.9, 27.0 ps             16.5, 19.5 ps
  line input (s0), high time     72.9 ps                   70.7 ps                   67.1 ps
  line middle (s13)              81.0 ps                   76.9 ps                   71.2 ps
  line output (ckd)              100.5 ps                  79.5 ps                   73.0 ps
  ckd at code 127                flat, no edge             87.5 ps                   77.6 ps
  ============================== ========================= ========================= =========================

- The receiver and the buffer's first stage swing rail to rail within 1 ps of an even duty
  at all three corners, so neither is the cause.
- The buffer's 256-fin output stage rises about 5.5 ps slower than it falls at ss_hot with
  doubled loads, because its P and N have equal fins and the P is the weaker device (its
  rise is slower at every corner run, by 1.5 ps even at ff_cold). The spine's low time
  grows by 3.2 ps at tap 0 and by another 1.7 ps along the spine, to 68.3 ps (45% high).
  The spine (92 ohm and 300 fF a phase at this corner) does not settle within half a
  period, which leaves the 0.041 to 0.583 V swing. At ss_cold with doubled loads the far
  tap is only 1.4 ps and 21 mV better, and with plain loads at ss_hot it swings rail to
  rail with a 64.8 ps low time.
- The line turns that 6 ps error into a lost clock. Its loaded stages have 16 to 19 ps
  edges at ss_hot, and a phase shorter than half a period loses more at every stage, as
  the deskew line notes describe for a difference along the loaded chain. At code 64 the
  short phase of 56.7 ps at the far tap is 44.0 ps at the middle node and 24.5 ps at ckd.
  At codes 100 and 127 the pulse peaks at 0.515 and 0.435 V on s17, the first code-6 node
  of the second half, is gone by s21, and both ckd and ckbd stay flat.
- At ss_cold with doubled loads the line still passes at code 127 but leaves only 37.5 ps
  of high time at ckd, and at ss_hot with plain loads 47.4 ps. Neither corner has much
  margin against the same mechanism.
- The lanes at ss_cold with doubled loads trained codes 34 (long route) and 84 (short
  route), where ckd is low for 72.7 and 81.6 ps in the scratch clock deck. The long
  route's figure is close to the 73.0 ps of ss_hot with plain loads at code 64, where the
  lanes read no errors, so the duty alone does not explain the errors read at ss_cold.
  They were not analysed further here.
- A scratch copy of the run's own ``blocks_deskew_ends.sp`` gives the bench's result again
  (1 of 3 falling edges at code 127, every edge at code 0). Replaying the far tap recorded
  in the scratch clock deck instead gives 0 of 3.

Attempted fixes
~~~~~~~~~~~~~~~

Three changes were tried in scratch copies of the cell file, one at a time, each in the
same clock deck at codes 64, 100 and 127. The replay column counts the falling edges out
of the line at code 127 in the ends deck, fed with the far tap each change gives (the
run's own recorded tap where the buffer is unchanged). The energies are per 125 ps period
from the supplies of the two buffers with their spines (vdd_ck_cbuf) and of the bit's two
deskew lines (vdd_rx_dsk), at ss_hot with doubled loads and code 64. A lane bit's share is
the first divided by 32 and the second by 2.

  ===================== ========================== ======================== ========== ============= =============
  change                far tap, ss_hot doubled    ckd low at 64, 100, 127  replay     buffers and   deskew lines
                                                                                       spines
  ===================== ========================== ======================== ========== ============= =============
  none                  0.041 to 0.583 V, 68.3 ps  100.5, flat, flat        1 of 3     258.5 fJ      35.9 fJ
  buffer P 352, N 256   0.049 to 0.616 V, 61.2 ps  68.0, 70.3, 70.1 ps      3 of 3     275.7 fJ      37.2 fJ
  buffer 128 into 512   0.017 to 0.630 V, 67.0 ps  83.0, flat, flat         not run    328.1 fJ      36.7 fJ
  line input N 2 fins   0.041 to 0.583 V, 68.3 ps  63.9, 62.8, 61.4 ps      3 of 3     258.5 fJ      37.3 fJ
  ===================== ========================== ======================== ========== ============= =============

At code 127 on the plain-load corners and at ss_cold with doubled loads, ckd's low time
was as follows (the 125 ps period is even at 62.5 ps).

  ===================== ================ ================= =====================
  change                ss_hot, plain    ff_cold, plain    ss_cold, doubled
  ===================== ================ ================= =====================
  none                  77.6 ps          64.6 ps           87.5 ps
  buffer P 352, N 256   63.0 ps          61.6 ps           65.7 ps
  buffer 128 into 512   77.3 ps          not run           not run
  line input N 2 fins   55.7 ps          59.0 ps           60.8 ps
  ===================== ================ ================= =====================

The two changes that pass were also put through the bench's own line characterisation
(the ends and the sweep of ``characterise_deskew`` in ``benches/blocks.py``), called from a
scratch script with the scratch cell file and a period of ckb recorded in the scratch clock
deck at code 64 or 127. With the unchanged cells at ss_hot with doubled loads the script
stops with the bench's own message (code 127, 1 of 3 falling edges). The steps are per
code between neighbouring measured codes, and no sweep below has a decrease.

  ===================== ======================= ========= ===========================
  change                corner                  range     largest step
  ===================== ======================= ========= ===========================
  none                  ss_hot, plain loads     176.25 ps 2.77 ps (65 to 66)
  buffer P 352, N 256   ss_hot, doubled loads   162.33 ps 1.98 ps (65 to 66)
  buffer P 352, N 256   ss_hot, plain loads     182.93 ps 2.60 ps (65 to 66)
  line input N 2 fins   ss_hot, doubled loads   165.99 ps 1.96 ps (92 to 96)
  ===================== ======================= ========= ===========================

- **Buffer P to N ratio.** With 352 P fins against 256 N fins in the output stage the far
  tap's rise and fall match (26.0 and 25.6 ps) and its low time is 61.2 ps at ss_hot with
  doubled loads. Every tried code then passes, the bench's sweep passes, and the line's
  output stays within 8 ps of an even duty at every corner run. The buffers and spines
  draw 17.2 fJ more a period (6.7%, about 0.5 fJ/b) with doubled loads, 8.4 fJ more at
  ss_hot with plain loads and 10.1 fJ more at ff_cold. At tt with plain loads (code 64)
  the far tap's low time goes from 62.9 to 60.7 ps, ckd's from 66.9 to 62.8 ps, and the
  buffers and spines draw 8.1 fJ more a period (185.6 to 193.7 fJ, about 0.25 fJ/b). This
  is the change we propose, because it removes the error where it starts and helps every
  corner.
- **Stronger buffer.** A 128-fin stage into a 512-fin one sharpens the far tap (21.7 and
  23.2 ps edges, 0.017 to 0.630 V) but keeps the P and N equal, so the low time only falls
  to 67.0 ps. Codes 100 and 127 still lose the clock, and the buffers and spines draw 69.6
  fJ more a period.
- **Input trip point.** A second N fin in the line's input inverter lowers its trip point,
  so the slow far tap reads about 6 ps longer high. It passes every tried code at ss_hot
  with doubled loads, costs 1.4 fJ a period in the two lines and nothing in the buffers.
  It overcorrects where the far tap is already even (55.7 ps low at ss_hot and 59.0 ps at
  ff_cold with plain loads), and it leaves the spine's swing and edges as they are. It
  also changes the line's input edges, so its fall-against-rise difference would need the
  deskew bench again. The deck's stand-ins for the other bits' lines kept one N fin each,
  so its buffer figures leave out 16 N fins a phase.

None of these changes is in ``spice/``. The figures above come from single scratch runs
and are not a sign-off result. The deskew and clock-skew benches, the model bench and
both lanes at every corner still need to be run with the chosen change. With the ratio
change the line's delays move (at code 127 ckd falls about 12 ps later after the far tap
at ss_cold with doubled loads), so the trained codes and the deskew table move with them.
