# viepp

viepp is a die-to-die PHY slice for accelerator chiplets placed side by side on an organic package. It carries 16 data bits and a spare at 16 Gb/s NRZ each, single-ended, with a half-rate (8 GHz) differential clock forwarded beside them, so the receiver needs no CDR and no PLL. One design serves a 3.5 mm route with an open receiver and an 11 mm route terminated in 50 ohm to ground. It is built on the ASAP7 predictive FinFET kit at 0.7 V as hand-written SPICE for ngspice 45, and it is sold on energy per bit.

The technique that sets it apart is the push-pull SST driver whose pull-up and pull-down legs are driven separately in every segment. It is the voltage-mode form of the push-pull driver with separate push and pull tap control in "Design of High-Speed Power-Efficient Optical Transmitter With Push-Pull Driving Technique" (J. Hwang, Seoul National University, 2019, sections 3.2 and 4.3.4). From the current bit d and the previous bit dp, each of the eight 400 ohm segments takes one of four functions:

| function | pull-up on when | pull-down on when | use |
|---|---|---|---|
| main | d | not d | both routes |
| post | not dp | dp | one-tap de-emphasis on the long route |
| assist | d and not dp | dp and not d | short route, drives only in the UI after a transition |
| off | never | never | high impedance |

The long route runs seven main segments and one post segment (a 50 ohm source with about 1.2 dB of de-emphasis). The short route runs four main and four assist segments, so the source is 50 ohm for the UI after every transition and 100 ohm while the line is steady, with no static current.

## Block diagram

```
 8 x 2 Gb/s --> tx_mux2 (2 GHz) x4 --> tx_mux2 (4 GHz) x2 --> tx_mux2_half_rate (8 GHz) --d--> tx_predriver --> tx_driver_segment x8 --> pad
                                                          \-> tx_mux2_half_rate (8 GHz) --dp-/
 8/4/2 GHz --> tx_clock_buffer

 forwarded clock: tx_clock_buffer --> replica tx_mux2_half_rate --> tx_predriver --> tx_driver_segment x8, twice --> padp, padn

                         channel: coupled three-line RLGC ladder, 150 fF pads, an aggressor each side

 pad --> rx_termination --> rx_slicer even (ckbd fall) --> rx_sr_latch --> rx_demux2 (4 GHz) --> rx_demux2 (2 GHz) x2 --> q0..q7
                        \-> rx_slicer odd (ckd fall)   --> rx_sr_latch --> rx_demux2 (4 GHz) --> rx_demux2 (2 GHz) x2 -/
 padp, padn --> rx_reference (low-pass of the pair's average, 5-bit trim) --> vref of both slicers
 padp, padn --> clk_receiver --> clk_buffer x2 --> spine (17 taps, RC) --> clk_deskew x2 per bit --> ckd, ckbd --> slicers
 rst --> rx_reset_retime (on ckd, with its local inversion) --> rx_divider2 (8 to 4 to 2 GHz) --> ck2o
```

Each leaf block is one subcircuit in `spice/`, with the reason for each size beside the device. The parents `tx_driver`, `tx_bit`, `tx_clock`, `rx_bit`, `rx_clock` and `lane` group them.

## Results

The figures come from the schematic (ngspice 45 transient runs on the ASAP7 models) unless marked model. Every lane run trains its codes first: the block benches measure the model's parameters at the run's own corner, the logic trains the slicer trims, the deskew code and the reference trim on that model in Icarus, and the transistor lane then runs with the codes of bit 0. Each lane run simulates 157 bits of PRBS7 at 16 Gb/s, with true PRBS9 and PRBS15 aggressors, and compares 128 of them. It is a short run and shows no low error rate.

Every figure below comes from one whole `.ci/run` (`signoff run signoff/lane.toml`) on a clean clone of commit 4357762 with an empty HOME and `CI=true`, on 8 cores and not pinned, unless another run is named (the lane benches are `python3 -m benches.lane long` and `short`, the model bench `python3 -m benches.model`). `signoff sim signoff/lane.toml lane_long --corner tt --at wire_scale=1` runs the typical long lane and, because rows name them at tt, its two split-die cases. `make lane` runs both typical lanes, their split-die cases and the channel, and prints the typical table.

Since the whole run on e64331f every bit has gained a divider reset retimer and a balance load on ckbd (1,209 devices a lane), the lanes release their reset at a fixed time and read from 1.8 ns over 157 bits, the slicer cancels its kickback, empties its tail in reset and clears its outputs with wider devices, the predriver's Nd_pf1b is wider, and the lane's start includes the reference filter's start-up charge. The logic waits for the reference to settle after each trim change and resets the bit's dividers after every deskew code change, `tx_pulse` measures both serial parities, the model bench measures drift, the dividers have their release sweep and code-change benches, and `trim_settle` measures the threshold under a free clock (design notes, Transmitter, Slicer, Clocking and deskew, Model, Logic and Lane benches and cost).

### Lane at every corner

| corner | long: errors, eye height, width, energy | short: errors, eye height, width, energy |
|---|---|---|
| tt (0.70 V, 25 C) | 0 of 128, 162.0 mV, 0.812 UI, 0.2468 pJ/b | 0 of 128, 455.3 mV, 0.844 UI, 0.1482 pJ/b |
| ss_hot (0.665 V, 105 C) | 0 of 128, 120.3 mV, 0.875 UI, 0.1920 pJ/b | 0 of 128, 308.9 mV, 0.828 UI, 0.1185 pJ/b |
| ss_cold (0.665 V, 0 C) | 0 of 128, 137.6 mV, 0.812 UI, 0.1913 pJ/b | 0 of 128, 347.3 mV, 0.828 UI, 0.1150 pJ/b |
| ff_cold (0.735 V, 0 C) | 0 of 128, 175.6 mV, 0.828 UI, 0.3108 pJ/b | 0 of 128, 587.4 mV, 0.859 UI, 0.1810 pJ/b |

The limits are 60 mV of long-route eye height and 0.6 UI of short-route width at the slow corners, and 0.6 and 0.5 pJ/b at tt (stretch 0.3 on the short route). The eyes are at the slicer input.

| corner | long: trained deskew code, trims, reference trim, reference less the steady midpoint | short: the same |
|---|---|---|
| tt | 63, 15/16, 15, -1.52 mV | 59, 16/16, 0, -1.28 mV |
| ss_hot | 61, 16/16, 15, -1.53 mV | 61, 16/16, 0, -0.21 mV |
| ss_cold | 31, 15/15, 14, -2.34 mV | 29, 16/15, 0, +1.26 mV |
| ff_cold | 37, 16/16, 16, -1.11 mV | 33, 16/16, 0, -4.98 mV |

On the short route the clock pads average 17 to 25 mV above the data's steady midpoint (review V7; `clock_average_v` less the mean of `zero_v` and `one_v` in the parameter sets of the four corner lane_short runs), while the reference trim reaches only 15.6 to 17.3 mV below its middle code (`reference_trim_v` in the same sets). The reference scan ends at the bottom of that span (code 0) at every corner, and at ff_cold it leaves the short route 4.98 mV below its midpoint, where no row applies. The run on 3225a17 ended at codes 1 to 6, while each scan window still counted two decisions more than the balance expects (section Split dies). Which midpoint holds on silicon, and with it the span, is open (`short_reference_span` in `signoff/pending`). The deskew search takes every window bounded by errors, so the long route trains code 31 at ss_cold and 37 at ff_cold, where the run on 6e4a5a9 trained 83 and 100. At ff_cold that window lies one UI earlier, and the run on 3225a17 read the same model timing margin there as the run on 6e4a5a9 (0.171 UI). `doc/plots/eye_long_tt.png`, `eye_short_tt.png` and the slow-corner eyes `eye_long_ss_hot.png`, `eye_long_ss_cold.png`, `eye_short_ss_hot.png` and `eye_short_ss_cold.png` show the slicer input of the lanes of the whole run on 3225a17, before the changes since, and were not made again from the run on 4357762 (`python3 -m benches.plot_eye` on each run's waveform, as `make plots` and `make plots-corners` call it). The channel's loss and crosstalk are in `doc/plots/channel_loss.png`.

### Model against the lane

| corner | long: height, width, sampling point | short: height, width, sampling point |
|---|---|---|
| tt | 0.9%, 1.9%, 1.361 ps | 1.8%, 0.0%, 0.711 ps |
| ss_hot | 2.5%, 0.0%, 2.355 ps | 0.2%, 3.8%, 1.953 ps |
| ss_cold | 1.5%, 1.9%, 2.127 ps | 0.3%, 1.9%, 2.360 ps |
| ff_cold | 0.2%, 1.9%, 0.987 ps | 1.3%, 0.0%, 1.079 ps |

The limits are 20% and 4 ps (model against schematic, over each lane run's own patterns), and every figure is met. Both eyes are centred on the middle of their open interval at the reference, and the model's eye is taken at the trained reference. With the centre at the largest opening the short route at ff_cold read 4.70 ps in the run on c94a6a3, because the eye's top is flat there.

| figure (model bench for the long route, lane_short for the short route) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| long eye height at 1e-15 | 68.05 mV | 47.49 mV | 54.07 mV | 78.95 mV |
| long eye width at 1e-15 | 0.4731 UI | 0.3781 UI | 0.4094 UI | 0.4927 UI |
| long timing margin (limit 0.2 UI) | 0.1846 UI | 0.0912 UI | 0.1410 UI | 0.1682 UI |
| long clock-line shift, early and late | 2.35, 2.36 ps | 2.78, 2.79 ps | 2.64, 2.64 ps | 2.03, 2.05 ps |
| long trained point less the contour's centre | -0.0144 UI | -0.0533 UI | -0.0214 UI | -0.0457 UI |
| short eye width at 1e-15 | 0.6326 UI | 0.4659 UI | 0.5194 UI | 0.7154 UI |
| short timing margin | 0.2565 UI | 0.1478 UI | 0.1907 UI | 0.3280 UI |
| edge settling against the step, long and short (limit 2%) | -1.41%, -0.06% | -1.16%, -0.28% | -1.21%, -0.20% | -1.70%, +0.02% |
| receive clock path less data path at code 0, long (limit 152 ps at tt) | 146.0 ps | 195.0 ps | 177.7 ps | 115.7 ps |
| long drift of the trained point for 10 mV more supply | -2.93 ps | -3.82 ps | -3.46 ps | -1.70 ps |
| long drift of the trained point for 10 C more | +2.30 ps | +1.72 ps | +2.14 ps | +1.67 ps |
| training of 17 bits, long and short | 6.28 us, 6.12 us | 6.06 us, 6.03 us | 6.02 us, 6.34 us | 5.76 us, 5.42 us |

The eye, margin, shift, centring and training rows are the model's, computed from the parameters that the run's own transistor block benches measured. The settling, clock path and drift rows are measured on the schematic, in the block benches' transients.

The long route's timing margin misses its limit at every corner. Each side of the eye loses only its own clock-line shift (2.0 to 2.8 ps), and what remains is the neighbours' far-end crosstalk: the 1e-15 contour at ss_hot was 0.727 UI wide without it and 0.375 UI with it in the run on c7d83a6, so even a centred point holds only about 0.188 UI there, and the trained point lies 0.0533 UI early of the centre in the run on 4357762. The plan cancels that crosstalk in the driver, which is not built yet. At tt the trained code is 63, 0.0144 UI early of the contour's centre, and the margin reads 0.1846 UI, where the run on 6e4a5a9 trained 67 and read 0.198 UI. Training grew from about 2.3 us to 3.16 to 3.93 us with the reference scan's band (run on 6e4a5a9), to 3.95 to 4.46 us with the sweep of every second code and the 48-word calibration wait (runs on 3225a17 and e64331f), and to 5.42 to 6.34 us with the reference settling waits and the divider resets after every deskew code change (run on 4357762, model). The stretch aim of 2 us gates nothing. `doc/plots/bathtub_long.png` shows the model's bathtubs at the four corners with the trained sampling points (model, `python3 -m benches.plot_bathtub` as `make plots-corners` calls it, on the lane_long run folders of the whole run on 3225a17, not made again from the run on 4357762).

The drift rows hold the trained code and move the sampling point against the data crossing, later sampling positive, for the worse slicer. Both dies' supplies rise by 10 mV, or the temperature by 10 C. At ff_cold the supply and at ss_hot the temperature are stepped the other way, because those corners sit at the end of the specification's range, and the figure is still given for a rise. Both rows are stretch rows without a limit, because the specification sets none (design notes, Drift after training).

### Split dies

Each case runs at tt process and temperature, with the transmitting die and the receiving die at opposite supply and resistor extremes (review S1). The blocks and the training run split the same way.

| case | long: errors, eye height, reference less the steady midpoint (limit 5 mV) | short: the same |
|---|---|---|
| far die slow (0.665 V, resistors +15%) against near die fast (0.735 V, -15%) | 0 of 128, 132.8 mV, -0.12 mV | 0 of 128, 369.3 mV, -1.16 mV |
| far die fast (0.735 V, -15%) against near die slow (0.665 V, +15%) | 0 of 128, 195.4 mV, -1.26 mV | 0 of 128, 542.4 mV, -1.32 mV |

The short route with the far die slow read +5.84 mV in the run on c94a6a3, because the vertical scan balanced ones and zeros at the single phase where its walk stopped, close to the pattern's crossing, which the short route's edges lift above the steady midpoint. The scan now sums the balance over a band of phases around the crossing (section Logic and training). Up to the run on 3225a17 each scan window also counted two decisions more than the balance expects, because Icarus read the monitor's flag as an implicit wire. The short cases ended at trim codes 1 and 2 in that run (-1.66 and -0.63 mV), and at the crossing ss_cold_high (ss, 0 C, 0.735 V, resistors +15%, capacitors +10%) the short route with the far die slow read +8.33 mV at code 8. With the flag mended both short cases train code 0, as they do in the run on 4357762. That crossing case trained code 2 and read +1.88 mV with the mended flag on the former trim DAC (`signoff sim` of `lane_short` at the crossing, design notes, Scan windows of 256 decisions in Icarus), and +1.82 mV in the crossed-corner run after all the mends (Crossed corners record, Run after the mends), both schematic.

### Doubled wire loads

With every wire load doubled (`wire_scale = 2`, the specification's fourth step) both lanes train and run again from their block benches at the doubled loads. This is a longer sweep outside CI: `make wire-loads` runs both routes at tt, ss_hot and ss_cold at both loads, or takes the plain-load runs from a whole sign-off run (`PLAIN=build/signoff/lane`), and writes `doc/wire_loads.rst` with the command, date, commit and every run's outcome. The figures below are from its last run (2026-12-21, `make wire-loads PLAIN=build/signoff/lane` on commit a2a6209, whose tree held edits of the README and design notes only, with the plain-load runs of the whole run on 6e4a5a9 and the same blocks, schematic, 128 bits compared in each run). Runs with doubled loads then released the lane's reset a word later and simulated 157 bits, because at ss_hot ckd runs periodically only from about 0.88 ns. Every run now keeps that read window and run length, with the reset released at 0.345 ns, because the divider reset retimer waits for the clock (design notes, Divider reset). The sweep has not run since and was not run again on the present circuits, so the later changes to the training logic, the trim DAC, the demux capture, the slicer, the predriver and the divider resets are not in these figures, and the plain-load column is not the run on 4357762.

| route and corner | eye height, plain to doubled | eye width, plain to doubled | energy, plain to doubled | bit errors, doubled |
|---|---|---|---|---|
| long, tt | 162.2 to 159.5 mV (-2.7) | 0.797 to 0.812 UI (+0.016) | 0.2455 to 0.2583 pJ/b (+0.0128) | 0 of 128 |
| long, ss_hot | 120.3 to 105.0 mV (-15.4) | 0.875 to 0.906 UI (+0.031) | 0.1908 to 0.2001 pJ/b (+0.0093) | 0 of 128 |
| long, ss_cold | 137.7 to 127.8 mV (-9.9) | 0.812 to 0.875 UI (+0.062) | 0.1952 to 0.2047 pJ/b (+0.0095) | 0 of 128 |
| short, tt | 455.1 to 450.2 mV (-4.9) | 0.844 to 0.859 UI (+0.016) | 0.1471 to 0.1592 pJ/b (+0.0121) | 0 of 128 |
| short, ss_hot | 308.6 to 297.9 mV (-10.8) | 0.828 to 0.797 UI (-0.031) | 0.1175 to 0.1262 pJ/b (+0.0087) | 0 of 128 |
| short, ss_cold | 347.1 to 340.6 mV (-6.5) | 0.812 to 0.844 UI (+0.031) | 0.1139 to 0.1230 pJ/b (+0.0091) | 0 of 128 |

The clock buffer's output stage has 352 P fins against 256 N fins, which brought the clock through the spine at ss_hot with doubled loads, and the odd decision passes a hold delay before the 4 GHz demux, which cleared the ss_cold errors (10 and 9 of 128 before). The deskew line then still lost the far tap's short phase at ss_hot with doubled loads: a loaded node that had not reached the rail let its next edge out early, and the node behind each three-fin code switch bounced by about 0.1 V on every edge. Its stage P devices and gate loads are now slvt and every large load has a six-fin switch, with the device count unchanged (design notes, Clock lost at the far tap with doubled loads). The lanes' model agreement at ss_hot with doubled loads is 4.51 ps (long) and 4.21 ps (short) for the sampling point against the plain-load rows' 4 ps; no row applies to the doubled loads.

### Crossed corners

`make crossed-corners` runs every block bench, the model bench and both lanes with their split-die cases once at six crossings of the specification's ranges that the locked corners leave out (ff at 105 C and 0.665 V with fast and with slow passives, ss with fast passives hot and cold, ff cold at 0.735 V with slow passives, and ss cold at 0.735 V), outside CI, and `doc/crossed_corners.rst` records its runs. Its first run found five failed cases that the locked corners do not show, and each is mended (design notes, Crossed corners). In the run after the mends (commits f5421ef and d73e523, schematic) every lane case carried its 128 bits without an error at every crossing. Every other row met its limit there, except the long route's timing margin and the deskew line's nonlinearity, which are open at the locked corners too, and the reference of three short-route split cases at the ff crossings, 5.23 to 5.86 mV below the midpoint of the steady bits against 5 mV, which is listed (`crossed_short_reference` in `signoff/pending`). The crossings were not run again on the present circuits, so none of the changes since e64331f is in these figures.

`make training-shifts` trains the RTL on the model at every shift of both slicers' clock tables over one UI (0.25 ps steps by default, `STEP` and `JOBS` can be set) on each parameter set that a sign-off run or `make lane` left under `build/signoff`, or on the sets named by `SETS`, outside CI, and `doc/training_shifts.rst` records its runs, failures included. In its first run (1 ps steps, 15 sets, commit 22c45d6, model) every one of 945 trainings brought the link up with no bit lost or repaired, and 102 shifts left at least one bit more than one deskew step from the centre of its window. The sweep was not run again on the present logic, with its reference waits and divider resets.

### Energy at tt

Energy is one data bit's path plus one sixteenth of the forwarded clock path, clock buffers and spine included, from a separate supply source for each block group, over one PRBS period (127 UI) after start-up (fJ/b, clock groups already divided by 16). Bench drivers and the stand-ins for the other sixteen bits are not counted.

| group | long | short |
|---|---|---|
| serializer and its clock buffers | 3.3 | 3.3 |
| predriver | 21.5 | 21.1 |
| driver segments (termination current on the long route) | 164.2 | 73.0 |
| termination and reference | 0.2 | 0.0 |
| slicers, trim DAC and latches | 1.5 | 1.4 |
| dividers, odd hold delay and demux | 3.1 | 3.2 |
| deskew lines | 21.0 | 20.4 |
| forwarded clock path over 16 (receiver 1.2 and 1.0, buffers and spine 6.4) | 31.9 | 25.9 |

The groups add up to 0.2468 pJ/b (long) and 0.1482 pJ/b (short), the `lane_long` and `lane_short` runs at tt of the whole run on 4357762 (schematic). The dividers, hold delay and demux read 2.0 fJ/b on both routes in the run on 3225a17 and 2.6 and 2.7 fJ/b in the run on e64331f. Since then the divider reset retimer (45 devices, clocked at 8 GHz) has been added, and the group reads 3.1 and 3.2 fJ/b.

### Block benches

| bench | what it shows | result (schematic unless marked, whole run on 4357762) |
|---|---|---|
| `channel` | the bare ladders between 50 ohm ports, and the pulse check | short loss 2.06 dB, long loss 6.46 dB, far-end crosstalk -26.0 dB, pulse error 0.008% |
| `tx_pulse` | widths of an isolated 1 and an isolated 0 at the pad at both serial parities, both routes, every corner and both wire scales (review V5) | differences -2.22 to +2.81 ps, all within 3 ps |
| `slicer_latch` | slicer, NOR latch and 1:4 demux, 5 mV and 300 mV of both signs at both common modes (review R1) | 32 decisions, none lost, at every corner |
| `slicer_offset` | 30 fixed seeds at three common modes with the logic's trim search (review R8, V8, V9) | trimmed 7.6 to 9.1 mV (limit 12), trim span 53.0 to 66.2 mV (at least 50), untrimmed 46.5 to 57.3 mV, net trim current into vref 42 to 60 nA (limit 100) |
| `trim_settle` | four of those seeds calibrated in one transient by the receive logic in Icarus through d_cosim, each vote on the decisions that its slot counts, and the first slicer's threshold under a free clock | worst after trim 3.44, 3.94, 7.27 and 4.31 mV at tt, ss_hot, ss_cold and ff_cold (limit 12), free-clock threshold less the one-shot one -0.03, +0.05, -0.08 and +0.19 trim codes (limit 0.25), see section Mismatch |
| `slicer_decision` | 5 mV decision time at the long tap, VDD/2 and 0.3675 V (review R8, V9) | 26.8 ps at ss_hot, 31.3 ps at ss_cold (limit 40) |
| `deskew` | delay of `clk_deskew` at all 128 codes in one transient, and its integral nonlinearity (review W6) | range 133.6 ps at ff_cold (limit 78), largest step 2.58 ps at ss_hot (limit 4), no decrease; nonlinearity 2.49 to 3.15 mean steps against 0.5 (open) |
| `clock_skew` | falling ckbd less falling ckd less half a period through receiver, buffers, spine and both deskew lines, with the divider reset retimer on ckd and the balance load on ckbd (review V4) | 0.29 to 0.50 ps at every corner without mismatch; -8.76 ps worst of 30 seeds at tt, 3.47 ps sigma (limit 2, open after three sizing attempts) |
| `divider_phase` | 16 pairs of bits started in opposite states, released together through `rx_reset_retime` at 16 phases over one ck8 period in one transient, the phases taking `ckbd` at 0, -12 and +12 ps in turn (review R9, X2) | 16 pairs, none stopped or out of phase, worst phase error 0 ps, at every corner |
| `divider_code_change` | a running deskew line through the codes 127 to 2, 127 to 0, 63 to 0 and 63 to 64 into the retimer and both dividers, reset after each change (review X5) | every change back in phase after the reset at ff_cold and ss_hot, shortest ckd phase 17.9 ps; without the reset two of the four changes ended out of phase at each corner |
| `logic` | the logic of both dies in Icarus around the lane model, with two clock-shift cases of 68 shifts each | 15 cases, no failure, 0 unknown outputs after reset, 1 window-shift miss (listed), training 6.25 us (model) |

Open rows, benches and faults are listed, each with its reason, in `signoff/pending`.

## Logic and training

The logic is SystemVerilog under `rtl/`, one module a file, with two separate tops: `viepp_tx` on the transmitting die and `viepp_rx` on the receiving die. They share only the 17 data bits, the forwarded clock and a sideband of one clock and one data wire each way. `rtl/README.rst` gives the ports, the training states with their time-outs, the sideband frames and the register map.

- The transmitting die takes a 16-bit word per data bit at 1 GHz, runs the outer 2:1 stage at 2 GHz into each bit's eight 2 Gb/s streams, and carries a PRBS7 generator per bit, the alignment frame, lane repair onto the spare and the route's segment functions.
- The receiving die captures each bit's eight decisions on that bit's own 2 GHz clock (ck2o), pairs them into a word and passes it through a small FIFO with Gray pointers into the 1 GHz word clock. Word alignment, a self-synchronising PRBS7 checker per bit, the register block and the training sequencer follow.
- Training runs offset calibration on all 34 slicers (a binary search with a majority vote per step, and the final code tested too, each vote 48 words after its trim change so that the trim node has settled), deskew by eye centring (a coarse sweep of every second code, then both window edges refined), a vertical scan of the reference trim in rx_reference about the trained phase (each probe of its binary search sums the ones over the even deskew codes from 12 below to 8 above the phase where errors start, in windows of two PRBS7 periods, and a per-route step register `REF_STEP` follows, 0 on both routes), repair of a failed bit onto the spare, word alignment, a PRBS7 check and link-up. Every run of clean codes with errored codes on both sides is a deskew window, wherever it lies in the range. A window bounded by errors inside the range is taken before one bounded only by errors at code 0 or 127, and the widest of them is centred. The reference scan walks from the window to the crossing on its left, or on its right with the band mirrored when the walk reaches code 0. A bit whose deskew search or reference scan fails is moved onto the spare. After each reference trim change every bit's scan waits on its own counter until the step has settled to a quarter of a code behind rx_reference's filter at the slowest corner (60.2 ns, 84 to 291 words), and the lane model's reference follows that filter at the corner's passives. After each deskew code change the logic pulses the bit's divider reset (`divider_reset`, four words), which the analog side retimes before it restarts the bit's dividers on a fixed edge, and each slot waits 12 words before it counts so that the bit's FIFO and checker have recovered. The coarse sweep of every second code takes 32 more slots than one of every fourth, and with the longer calibration wait the training of 17 bits on the typical long-route set took 4.36 us against 3.55 us in the run on 6e4a5a9 (`python3 -m benches.train tests/cases/parameters_tt_long.json`, model, and the model bench at tt of the whole run on e64331f). With the reference waits and the divider resets it takes 6.25 us (`signoff sim signoff/lane.toml model --corner tt` on 41f4ff0, model), and 6.28 us in the model bench at tt of the whole run on 4357762 (model). Every state that waits has a time-out, and a write of the route mode restarts training.

The calibration wait (`CAL_SETTLE_WORDS`) covers the path from the slicer to the counters and about five time constants of the slicer's trim node at the slow corners (about 7 ns at tt and 8.6 ns at ss_hot and ss_cold), so a step from code 16 to 8 has at most 0.32 mV left at the vote (scratch transients of one slicer, schematic) and the lane model applies a trim code at once. The `trim_settle` bench runs the search of the logic on transistor slicers, and with the general wait of 10 words three or four of its four slicers ended at code 7 (section Mismatch).

The trained codes hold only near the die temperature at which training ran. A link trained at 0 C and then run at 105 C fails at the slow corner on both routes, so training must be repeated, by a write of the control register, after the die temperature has changed.

The `logic` bench runs both tops in Icarus through cocotb, with the data path closed around the Python lane model of each of the 17 bits (`benches/logic_*.py`, `benches/logic_top.sv`) on the typical parameter sets in `tests/cases/`. Its two clock-shift cases train the long route on the typical set and on one ff_cold set, each bit on its own shift of the clock path, 1 ps apart over more than one UI, and the row `logic_window_shifts` counts the bits that find no deskew window or train more than one step from the model's eye centre. `benches/train.py` runs the same logic on one route's parameter set, and the lane and model benches use the codes of bit 0 that it trains.

## Model

The model is Python under `model/`. At each corner the block benches (`benches/blocks.py`) simulate the transistor blocks through the corner's header and netlist and fill one parameter set a route (`model/parameters.py`):

- the victim's rising and falling edge responses at the slicer input and the two crosstalk pulses, with the driver, predriver, final muxes, channel and front end on transistors in the route's segment functions, and the steady levels, the clock pads' average and the reference at each of its 32 trim codes;
- the clock path from a transmit ck8 edge to each slicer's sampling instant at every deskew code (the forwarded clock path run whole at code 64, and the deskew line stepped through its codes in one transient, driven by a replay of one recorded period of the spine's far tap), the data crossing from the same edge, and the clock line's crosstalk;
- the slicer's offset at each trim code, its aperture and decision time, and the block energies.

The steady levels are two operating points with the data held, solved with KLU as every transient is, by source stepping and, where that fails, by gmin stepping (design notes, Steady levels at ff and 105 C). The edge responses are held for 2 ns on the long route, where the line's skin-effect branch settles over about 1.2 ns, and for 0.625 ns on the short route, and the data bench stops if the rising edge heads for a level more than 1.5% of the step away from the steady levels.

The short route's assist segments drive only in the UI after a transition, so the driver is not linear in the data, and the model superposes transitions rather than bits: each rising edge adds the rising response and each falling edge the falling one. `model/pda.py` finds the worst-case pattern for those responses and both aggressors at their worst alignment, and the 1e-15 contour with 1 mV rms noise and 0.4 ps rms random jitter (Q = 7.94). The sampling phase is folded onto the data eye at the median crossing of the PRBS7 pattern's edges, which on the long route comes 3.0 to 3.6 ps before the isolated edge's. The timing margin is the smaller of two distances from the sampling point that the logic trained: to the early edge of that contour less the clock line's worst early shift, and to the late edge less its worst late shift. The even slicer samples after a rising crossing of the receive pair and the odd one after a falling crossing, so a push-up moves one earlier and the other later, and each shift is the larger pull that way over the clock's slope, for the worse slicer. The `model` bench characterises the long route. Each `lane_short` job runs the short route's block benches anyway and prints the short route's settling and budget figures itself. `model/pda.py` also gives a bathtub estimate (error rate of the worst-case pattern against phase, with the same noise and jitter), plotted by `make plots-corners` from the run folders of a whole sign-off run. `model/link.py` is the lane model that the logic bench closes its loops around, and `model/superpose.py` builds the slicer input over a transistor run's exact victim and aggressor patterns. The lane benches measure that waveform's eye, at the trained reference, as they measure the transistor eye and print the differences in height, width and sampling point. The eye centre of both is the middle of the interval where the eye is open at the reference, and both are launched from the last ck8 rise of the bench clock.

## Mismatch

Mismatch runs draw a threshold offset for every device of the blocks under test from a normal distribution of 20 mV sigma on one fin, over the root of the device's fin count (nfin times m), and set it as the device's `delvtrand` (`benches/mismatch.py`). The seeds are fixed: seeds 1 to 30, one sample each. The `slicer_offset` bench runs them on the slicer and its trim DAC (bias masters and sinks included) at every corner, and the `clock_skew` bench on the clock receiver, both buffers and both deskew lines at tt.

The `slicer_offset` bench judges each trim code from an operating point, so its trim node has always settled. The `trim_settle` bench calibrates four slicers (seeds 1 and 3 at the long-route tap, 4 and 18 at vdd/2, the first two at each common mode whose settled code in the `slicer_offset` run at tt lay between 8 and 11) in one transient around the receive logic of two bits in Icarus (sequencer, deserializer, checker, lane monitor and `viepp_offset_cal`). The slicers are clocked at 8 GHz from two ck8 periods before each word that the logic counts to one period after it, and the bench checks that the counted decisions fall inside those spans. The offset after trim is then measured at the final codes as in `slicer_offset`. With the calibration wait of 48 words it reads 5.849, 7.750, 3.967 and 6.731 mV at tt, ss_hot, ss_cold and ff_cold (limit 12, schematic, the `trim_settle` jobs of the whole run on e64331f), where the run on 3225a17 read 5.845, 7.122, 3.981 and 6.810 mV with the former trim DAC. With the former 10 words and the former DAC it read 14.34, 26.09, 19.53 and 18.30 mV (`signoff sim signoff/lane.toml trim_settle --corner CORNER`, design notes, Calibration voting before the trim node settled). With the clock running through the whole search (scratch copies of the bench at tt and ss_hot, with the former DAC) two or three of the four slicers ended one code higher on the 48-word wait, so the threshold under a running clock differed from the one-shot threshold by up to about a code. The slicer now cancels the charge that each evaluation pushed into its trim node, empties its tail in reset and clears its outputs with two-fin devices (design notes, Threshold under a running clock). The bench also runs its first slicer at its final code under a free clock, and the threshold there differs from the one-shot one by -0.03, +0.05, -0.08 and +0.19 trim codes at tt, ss_hot, ss_cold and ff_cold (row `running_clock_threshold`, at most a quarter of a code), with 3.44, 3.94, 7.27 and 4.31 mV after trim (`signoff sim signoff/lane.toml trim_settle --corner CORNER` on 1f16230, schematic). The clock path's worst skew over the 30 seeds is -8.71 ps at code 127 (3.45 ps sigma, with the 352-fin buffer and the deskew line's slvt stage P devices and loads, `clock_skew` at tt in the same run, schematic), against 2 ps. The deskew lines' stage inverters carry most of it, three sizing attempts of the earlier lvt line reached -5.9 ps at best, and 2 ps would need about 50 times their fins, so the row stays open. A separately trained code for each line, outlined in `doc/design_notes.rst`, is the fix that fits.

## Use

Two commands do the whole set-up on a fresh machine with the tools below installed. The first runs the typical lane on both routes at the plain wire loads, with the two split-die cases of each route that rows name at tt, and the channel bench, as many at a time as the machine has cores, then prints the typical table of the plain-load runs. It says before it starts what it runs and about how long that takes here, and it fails only when a run does not finish or a bit is wrong. The second runs the tests of the model, the measurement code and the bench drivers.

```
make lane
make test
```

`make rtl` elaborates the logic in Icarus and reads it with Yosys, and `make signoff` runs the whole sign-off, as CI does. `make wire-loads` is the longer sweep of the doubled wire loads (section Doubled wire loads), `make crossed-corners` runs the crossed corners (section Crossed corners), and `python3 -m benches.job_table build/signoff/lane` prints the job table of a whole sign-off run from its job folders.

## CI and its cost

`.ci/run` installs the pinned Python packages (and Debian's Icarus where the machine has none), runs `make test`, prints the pending list, builds the RTL and runs `signoff run signoff/lane.toml` whole. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. CI stops at 120 minutes and a machine may have only 2 cores, so the jobs of a whole run must add up to at most 150 CPU minutes before the OpenROAD flow (180 with it), with no job over 30 minutes. The last whole run pinned to two cores (clean clone of 6e4a5a9, empty HOME, `taskset -c 0,1`) ended `SIGNOFF OPEN` with exit 0 after 86 min 2 s and 167.4 CPU minutes, of which the twelve lane runs took 106 at 7.7 to 9.8 each. That is within CI's 120 minutes but about 17 CPU minutes over the budget, before the `trim_settle` bench, which adds 80 to 94 CPU seconds a corner (about 6 CPU minutes a run), and the same benches cost 10 to 40% more or less from run to run on that machine. No whole run since 6e4a5a9 has been pinned to two cores, so the two-core budget is open (`ci_time` in `signoff/pending`).

The whole run on 4357762 of section Results, on 8 cores and not pinned, ended `SIGNOFF OPEN` with exit 0 (spec 63 of 70, faults 3 of 3, pytest 780 passed) after 16 min 22 s and 101.1 CPU minutes (user and system time of `.ci/run`, job table 100.8 in 59 jobs), with the lanes at 3.6 to 4.3 CPU minutes each (0.94 to 1.18 CPU s a bit, 1,209 simulated devices). Against the run on 78a1461 (13 min 5 s, 82.8 CPU minutes, job table 82.2 in 54 jobs, lanes 3.5 to 4.1 CPU minutes each and 0.99 to 1.15 CPU s a bit, with `default_nettype none` added to every RTL file) it adds the divider reset retimer and the balance load in every lane, the release sweep and the code-change bench of the dividers, the model bench's drift runs, the free-clock run of `trim_settle` and the logic's reference waits and divider resets. The release sweep alone took 10.3 job minutes, above its aim (`divider_phase_cost` in `signoff/pending`). On the same machine the circuits and benches of 78a1461 also took 16 min 48 s and 112.8 CPU minutes on e64331f (job table 112.0 in 54 jobs, lanes 4.5 to 6.6 CPU minutes each, 1.21 to 1.93 CPU s a bit) and 13 min 59 s and 88.3 CPU minutes on 684cc76, so the same circuits cost up to 36% more in one run than in another. The runs on 3225a17 (13 min 17 s, 82.8 CPU minutes) and 913969f (13 min 42 s, 84.7 CPU minutes) ran on another 8-core machine, with the lanes at 3.4 to 4.6 CPU minutes each. Run side by side on one machine, `lane_long` at tt with its two split cases cost 13.6 job minutes on 5a9db0d and 14.5 on e64331f, so the mends between them (56 more devices a lane, the demux capture inverters and the longer odd hold delay) cost the lanes about 7% (design notes, section Cost of the sign-off run). None of these 8-core runs matches the machine and core count of the pinned run, so their sums are no figure for the two-core budget. The last whole run, on a clean clone of 9c462b8 (the same circuits and benches, with the run's rscale and cscale read in one place), ended `SIGNOFF OPEN` with exit 0 (spec 63 of 70, faults 3 of 3, pytest 780 passed) after 16 min 23 s and 103.4 CPU minutes (job table 102.9 in 59 jobs, lanes 3.8 to 4.2 CPU minutes each and 1.02 to 1.14 CPU s a bit), and every lane case carried its 128 bits without an error. The design notes keep its job table, and every lane bench prints its simulated device count and CPU seconds a bit.

## Tools

- ngspice 45, with the ASAP7 kit under `$PDK_ROOT` (models and the OSDI build of BSIM-CMG).
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, cocotb, matplotlib, pytest), which `make` installs.
- Icarus Verilog (the logic bench runs cocotb on it; Icarus 13 was used here, and `.ci/run` installs Debian's where the machine has none) and Yosys with its built-in `read_slang`. The `trim_settle` bench runs Icarus inside ngspice through d_cosim, which loads ngspice's `ivlng.so` and the `libvvp.so` beside it, so the `iverilog` on the path must be the same Icarus version (13 here).
- `signoff`, the sign-off command installed on the machine. It runs the project's benches at the corners of `signoff/lane.limits.toml` and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the parents, and the channel ladders |
| `rtl/` | the SystemVerilog logic of both dies, one module a file |
| `benches/` | the bench decks and their Python drivers |
| `model/` | the link model and the measurement code (bit compare, eye, energy) |
| `tests/` | pytest tests of the model, the measurement code and the bench drivers, with `tests/cases/` for inputs written here |
| `signoff/` | the sign-off configuration, the locked limits, the pending list and the planted faults |
| `doc/` | design review, design notes and plots |
