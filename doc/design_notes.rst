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
- **Operating point with mid-biased loads.** The receiver bench stopped at the operating
  point (every node NaN) once 34 deskew input stages hung on the two buffers, although the
  receiver alone solved. Ramping the bench supplies from 0 V lets the transient start from
  an all-zero state.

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
- **Simulation cost.** The plan budgeted about one CPU second a bit. The first-cut lane
  holds about 2,100 BSIM-CMG devices (the three predrivers alone hold about 1,000), and at
  tt it ran at about 100 CPU seconds a nanosecond, about six seconds a bit. The run is
  therefore bounded at 200 bits, and the lane benches are allowed 90 minutes a run.
