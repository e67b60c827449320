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
 padp, padn --> clk_receiver --> clk_buffer x2 --> spine (17 taps, RC) --> clk_deskew x2 per bit --> ckd, ckbd --> slicers, rx_divider2 (8 to 4 to 2 GHz) --> ck2o
```

Each leaf block is one subcircuit in `spice/`, with the reason for each size beside the device. The parents `tx_driver`, `tx_bit`, `tx_clock`, `rx_bit`, `rx_clock` and `lane` group them.

## Results

The figures come from the schematic (ngspice 45 transient runs on the ASAP7 models) unless marked model. Every lane run trains its codes first: the block benches measure the model's parameters at the run's own corner, the logic trains the slicer trims and the deskew code on that model in Icarus, and the transistor lane then runs with the codes of bit 0. Each lane run simulates 160 bits of PRBS7 at 16 Gb/s, with true PRBS9 and PRBS15 aggressors, and compares 128 of them. It is a short run and shows no low error rate.

The typical figures below come from the lane benches at tt of one whole `signoff run signoff/lane.toml` (the bench command is `python3 -m benches.lane long` or `short`), and the channel figures from its channel bench. `signoff sim signoff/lane.toml lane_long --corner tt --at wire_scale=1` runs one of them alone, and `make lane` runs the same three and prints this table.

| figure at tt | long route (11 mm) | short route (3.5 mm) | source |
|---|---|---|---|
| bits compared | 128 | 128 | schematic, lane run |
| bit errors | 0 | 0 | schematic, lane run |
| eye height at the slicer input | 162.3 mV | 454.6 mV | schematic, lane run |
| eye width at the slicer input | 0.797 UI | 0.859 UI | schematic, lane run |
| energy per bit | 0.239 pJ/b (limit 0.6) | 0.142 pJ/b (limit 0.5, stretch 0.3) | schematic, lane run |
| reference less the midpoint of the steady levels | +1.8 mV | -2.2 mV | schematic, lane run |
| trained deskew code, trims (even, odd), reference trim | 57, 15, 14, 15 | 64, 17, 17, 31 | logic on the model of the same run |
| model eye height over the run's patterns, and its error | 161.3 mV, 0.6% | 390.6 mV, 14.1% | model against schematic (limit 20%) |
| model eye width over the run's patterns, and its error | 0.797 UI, 0.0% | 0.703 UI, 18.2% | model against schematic (limit 20%) |
| model sampling point against the lane's, from the eye centre | 1.5 ps | 2.9 ps | model against schematic (limit 4 ps) |
| BSIM-CMG devices in the lane deck | 1,675 | 1,675 | 2,181 before this rebuild |
| CPU seconds a bit of the lane run | 4.4 | 4.1 | ngspice process over 160 bits, inside the whole run on 8 cores |

| channel figure | value | locked window | source |
|---|---|---|---|
| short route loss at 8 GHz | 2.06 dB | 2.0 to 2.2 dB | schematic RLGC model, channel run |
| long route loss at 8 GHz | 6.46 dB | 6.0 to 6.6 dB | schematic RLGC model, channel run |
| long route far-end crosstalk at 8 GHz | -26.0 dB | -27 to -25 dB | schematic RLGC model, channel run |
| ladder pulse against the inverse FFT of its S21 | 0.008% | at most 5% | schematic RLGC model, channel run |

The eyes at the slicer input are in `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png` (`python3 -m benches.plot_eye` on the waveforms of the same two tt runs), and the channel's loss and crosstalk in `doc/plots/channel_loss.png`.

Energy at tt breaks down as follows (fJ/b, the clock groups already divided by 16), from the same two lane runs.

| group | long | short |
|---|---|---|
| serializer and its clock buffers | 3.3 | 3.3 |
| predriver | 21.5 | 21.1 |
| driver segments (termination current on the long route) | 164.0 | 72.9 |
| termination and reference | 4.4 | 4.4 |
| slicers and latches | 1.2 | 1.1 |
| dividers and demux | 1.9 | 1.9 |
| deskew lines | 18.0 | 18.9 |
| forwarded clock path over 16 | 24.4 | 18.9 |

Energy per bit is one data bit's path plus one sixteenth of the forwarded clock path, clock buffers included, from a separate supply source for each block group, over one PRBS period (127 UI) after start-up. Bench drivers and the sixteen dummy clock loads are not counted. The rebuilt predriver costs about 8 fJ/b more than the first one, and the cause is not analysed yet.

### Every corner

The lane figures below come from the lane benches of one whole `signoff run signoff/lane.toml` (schematic, each run with the codes that the logic trained on the model of its own corner), and the model figures from the model bench of the same run (model, on parameters measured by the block benches at that corner). The eye figures are at the slicer input. The comparison rows measure the model's eye over each lane run's own patterns, and the model bench's eye height and width are at the 1e-15 contour.

| corner | long route: errors, eye height, width, trained deskew code | short route: errors, eye height, width, trained deskew code |
|---|---|---|
| tt (0.70 V, 25 C) | 0 of 128, 162.3 mV, 0.797 UI, 57 | 0 of 128, 454.6 mV, 0.859 UI, 64 |
| ss_hot (0.665 V, 105 C) | 0 of 128, 119.9 mV, 0.844 UI, 52 | 0 of 128, 308.7 mV, 0.797 UI, 62 |
| ss_cold (0.665 V, 0 C) | 0 of 128, 137.4 mV, 0.781 UI, 70 | 0 of 128, 347.5 mV, 0.813 UI, 25 |
| ff_cold (0.735 V, 0 C) | not run: training finds no deskew window | not run: training finds no deskew window |

| corner | long: model height, width and sampling point against the lane | short: model height, width and sampling point against the lane |
|---|---|---|
| tt | 0.6%, 0.0%, 1.5 ps | 14.1%, 18.2%, 2.9 ps |
| ss_hot | 4.6%, 1.9%, 3.7 ps | 25.0%, 45.1%, 3.1 ps |
| ss_cold | 2.7%, 0.0%, 1.8 ps | 23.5%, 36.5%, 1.9 ps |

The limits are 20% and 4 ps. On the short route the model's eye over the run's own patterns is too small, because the assist segments drive only in the UI after a transition and a single isolated-1 pulse does not superpose (its cursors sum to 10.9 to 13.6% more than the steady level against the 2% of review R11). The model needs the response of each edge on its own, and that is not built yet.

| figure (model bench) | tt | ss_hot | ss_cold |
|---|---|---|---|
| long eye height at 1e-15 | 70.3 mV | 49.2 mV | 61.3 mV |
| long eye width at 1e-15 | 0.481 UI | 0.370 UI | 0.410 UI |
| long timing margin at the trained point (limit 0.2 UI) | 0.158 UI | 0.032 UI | 0.116 UI |
| long clock-line crosstalk, worst case | 4.6 ps | 5.5 ps | 5.2 ps |
| long energy per bit | 0.236 pJ/b | 0.182 pJ/b | 0.186 pJ/b |
| short eye height at 1e-15 | 317.6 mV | 141.3 mV | 180.7 mV |
| short eye width at 1e-15 | 0.443 UI | 0.124 UI | 0.222 UI |
| short timing margin at the trained point | 0.152 UI | -0.045 UI | -0.013 UI |
| short energy per bit | 0.142 pJ/b | 0.113 pJ/b | 0.114 pJ/b |
| cursor sum against the DC level, long and short | -0.4%, 10.9% | 0.1%, 13.4% | -3.6%, 13.6% |
| sampling skew of the two slicers without mismatch, long | 0.45 ps | 0.38 ps | 0.50 ps |
| training of 17 bits, long and short | 2.24 us, 2.39 us | 2.24 us, 2.39 us | 2.09 us, 2.39 us |

The long route's timing margin misses its limit at every corner. The worst-case crosstalk of the clock line's aggressor takes 4.6 to 5.5 ps of it, against the 1 to 1.5 ps that the plan budgeted, and the model's eye at 1e-15 is narrower than the transistor eye over 128 bits (0.48 against 0.80 UI at tt) because peak distortion takes every aggressor at its worst alignment. The short-route model figures are pessimistic for the reason above. The model bench does not run at ff_cold, because training finds no window there. The energy of the model leaves out the 4:1 serializer trees, the ck4 and ck2 buffers, the demux and the second divider, so it sits a little below the lane's.

At ff_cold the deskew line spans 112.8 ps in the block bench (117 ps in the deskew bench, 1.81 UI). At an eight-word count PRBS7 errs only near the eye crossings, so the coarse sweep bounds a window only between two crossings, and for about a tenth of the clock phases, the typical lane's among them, the range holds only one. Training then fails on every bit and the lane benches stop with that error. The range must grow to about 1.95 UI (122 ps) at ff_cold.

The training time of 17 bits on the model is 2.09 to 2.39 us, over the 2 us stretch aim. The edge refinement of the deskew counts 64 words a code, because 32 words left the outer bit up to 1.5 ps off centre.

With every wire load doubled (`wire_scale = 2`, the specification's fourth step), the lanes train and run again from the block benches at the doubled loads. The figures come from the lane benches of the same whole sign-off run (schematic).

| figure | plain loads | doubled loads | change |
|---|---|---|---|
| long eye height at ss_hot | 119.9 mV | 104.4 mV | -15.5 mV |
| long eye height at ss_cold | 137.4 mV | 127.3 mV | -10.1 mV |
| short eye width at ss_hot | 0.797 UI | 0.781 UI | -0.016 UI |
| short eye width at ss_cold | 0.813 UI | 0.828 UI | +0.016 UI |
| long energy at tt | 0.2387 pJ/b | 0.2469 pJ/b | +0.0082 pJ/b |
| short energy at tt | 0.1424 pJ/b | 0.1498 pJ/b | +0.0074 pJ/b |
| long bit errors at tt, ss_hot, ss_cold | 0, 0, 0 of 128 | 0, 0, 0 of 128 | |
| short bit errors at tt, ss_hot, ss_cold | 0, 0, 0 of 128 | 0, 1, 62 of 128 | |

With doubled loads the short route makes errors at both slow corners although its eye at the slicer input stays 0.78 to 0.83 UI wide. The 62 errors in 128, about half the bits, suggest one slicer's path rather than the eye, and the case is not analysed yet.

Block benches that CI runs beside the lane:

| bench | what it shows | result (schematic) |
|---|---|---|
| `tx_pulse` | widths of an isolated 1 and an isolated 0 at the pad, long-route functions into 50 ohm and short-route functions at the far end of the open line, at every corner and both wire scales (review V5) | differences -2.7 to +2.4 ps, all within 3 ps; 238 devices in the predriver |
| `slicer_latch` | slicer, NOR latch and 1:4 demux with 5 mV and 300 mV inputs of both signs at both common modes: each decision is held through the next reset phase and delivered | 32 decisions, 0 not held at tt |
| `divider_phase` | two `rx_divider2` pairs started in opposite states are in phase after one reset | 0 ps apart after reset at tt |
| `deskew` | delay of `clk_deskew` at all 128 codes, stepped through one transient | range 117.0 ps at ff_cold, largest step 1.88 ps at ss_hot, monotonic; duty error 4.6 ps at ss_hot |
| `logic` | the logic of both dies in Icarus around the lane model, ten cases | 10 cases, 0 failures, 0 unknown outputs after reset |
| `channel` | the bare ladders between 50 ohm ports, and the pulse check | the channel table above |

Open rows, benches and faults are listed, each with its reason, in `signoff/pending`.

## Logic and training

The logic is SystemVerilog under `rtl/`, one module a file, with two separate tops: `viepp_tx` on the transmitting die and `viepp_rx` on the receiving die. They share only the 17 data bits, the forwarded clock and a sideband of one clock and one data wire each way. `rtl/README.rst` gives the ports, the training states with their time-outs, the sideband frames and the register map.

- The transmitting die takes a 16-bit word per data bit at 1 GHz, runs the outer 2:1 stage at 2 GHz into each bit's eight 2 Gb/s streams, and carries a PRBS7 generator per bit, the alignment frame, lane repair onto the spare and the route's segment functions.
- The receiving die captures each bit's eight decisions on that bit's own 2 GHz clock (ck2o), pairs them into a word and passes it through a small FIFO with Gray pointers into the 1 GHz word clock. Word alignment, a self-synchronising PRBS7 checker per bit, the register block and the training sequencer follow.
- Training runs offset calibration on all 34 slicers (a binary search with a majority vote per step, and the final code tested too), deskew by eye centring (a coarse sweep of every fourth code, then both window edges refined over 32 words a code), a vertical scan of the reference trim in rx_reference at the trained phase, repair of a failed bit onto the spare, word alignment, a PRBS7 check and link-up. Every state that waits has a time-out, and a write of the route mode restarts training.

The `logic` bench runs both tops in Icarus through cocotb, with the data path closed around the Python lane model of each of the 17 bits (`benches/logic_*.py`, `benches/logic_top.sv`) on the typical parameter sets in `tests/cases/`. `benches/train.py` runs the same logic on one route's parameter set, and the lane and model benches use the codes of bit 0 that it trains.

## Model

The model is Python under `model/`. At each corner the block benches (`benches/blocks.py`) simulate the transistor blocks through the corner's header and netlist and fill one parameter set a route (`model/parameters.py`):

- the victim's rising and falling edge responses at the slicer input and the two crosstalk pulses, with the driver, predriver, final muxes, channel and front end on transistors in the route's segment functions, and the steady levels, the clock pads' average and the reference at each of its 32 trim codes;
- the clock path from a transmit ck8 edge to each slicer's sampling instant at every deskew code (the forwarded clock path run whole at code 64 and the deskew line stepped through its codes in one transient), the data crossing from the same edge, and the clock line's crosstalk;
- the slicer's offset at each trim code, its aperture and decision time, and the block energies.

The short route's assist segments drive only in the UI after a transition, so the driver is not linear in the data, and the model superposes transitions rather than bits: each rising edge adds the rising response and each falling edge the falling one. `model/pda.py` finds the worst-case pattern for those responses and both aggressors at their worst alignment, and the 1e-15 contour with 1 mV rms noise and 0.4 ps rms random jitter (Q = 7.94). The timing margin is the distance from the sampling point that the logic trained to the nearer edge of that contour, less the worst-case clock-line crosstalk. `model/pda.py` also gives a bathtub estimate (error rate of the worst-case pattern against phase, with the same noise and jitter), plotted by `make plots-corners` from the run folders of a whole sign-off run. `model/link.py` is the lane model that the logic bench closes its loops around, and `model/superpose.py` builds the slicer input over a transistor run's exact victim and aggressor patterns. The lane benches measure that waveform's eye as they measure the transistor eye and print the differences in height, width and sampling point.

## Mismatch

Mismatch runs draw a threshold offset for every device of the blocks under test from a normal distribution of 20 mV sigma on one fin, over the root of the device's fin count (nfin times m), and set it as the device's `delvtrand` (`benches/mismatch.py`). The seeds are fixed: seeds 1 to 30, one sample each. The `slicer_offset` bench runs them on the slicer and its trim DAC (bias masters and sinks included) at every corner, and the `clock_skew` bench on the clock receiver, both buffers and both deskew lines at tt.

## Use

Two commands do the whole set-up on a fresh machine with the tools below installed. The first runs the typical lane on both routes side by side at the plain wire loads, and the channel bench, then prints the typical table above. It took 13 minutes on a fresh clone here (three cores) and fails only when a run does not finish or a bit is wrong. The second runs the tests of the model, the measurement code and the bench drivers.

```
make lane
make test
```

`make rtl` elaborates the logic in Icarus and reads it with Yosys, and `make signoff` runs the whole sign-off, as CI does.

## Tools

- ngspice 45, with the ASAP7 kit under `$PDK_ROOT` (models and the OSDI build of BSIM-CMG).
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, cocotb, matplotlib, pytest), which `make` installs.
- Icarus Verilog (the logic bench runs cocotb on it; Icarus 13 was used here, and `.ci/run` installs Debian's where the machine has none) and Yosys with its built-in `read_slang`.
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
