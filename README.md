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

The figures come from the schematic (ngspice 45 transient runs on the ASAP7 models) unless marked model. Every lane run trains its codes first: the block benches measure the model's parameters at the run's own corner, the logic trains the slicer trims, the deskew code and the reference trim on that model in Icarus, and the transistor lane then runs with the codes of bit 0. Each lane run simulates 160 bits of PRBS7 at 16 Gb/s, with true PRBS9 and PRBS15 aggressors, and compares 128 of them (136 where the first word already holds). It is a short run and shows no low error rate.

Every figure below comes from one whole `signoff run signoff/lane.toml` on a clean clone (the lane benches are `python3 -m benches.lane long` and `short`, the model bench `python3 -m benches.model`). `signoff sim signoff/lane.toml lane_long --corner tt --at wire_scale=1` runs one lane alone, and `make lane` runs both typical lanes and the channel and prints the typical table.

### Lane at every corner

| corner | long: errors, eye height, width, energy | short: errors, eye height, width, energy |
|---|---|---|
| tt (0.70 V, 25 C) | 0 of 128, 162.3 mV, 0.813 UI, 0.244 pJ/b | 0 of 128, 454.5 mV, 0.844 UI, 0.145 pJ/b |
| ss_hot (0.665 V, 105 C) | 0 of 128, 119.9 mV, 0.891 UI, 0.189 pJ/b | 0 of 128, 308.4 mV, 0.813 UI, 0.116 pJ/b |
| ss_cold (0.665 V, 0 C) | 0 of 128, 137.4 mV, 0.750 UI, 0.189 pJ/b | 0 of 128, 347.3 mV, 0.828 UI, 0.117 pJ/b |
| ff_cold (0.735 V, 0 C) | 0 of 136, 176.0 mV, 0.828 UI, 0.308 pJ/b | 0 of 128, 587.0 mV, 0.859 UI, 0.178 pJ/b |

The limits are 60 mV of long-route eye height and 0.6 UI of short-route width at the slow corners, and 0.6 and 0.5 pJ/b at tt (stretch 0.3 on the short route). The eyes are at the slicer input.

| corner | long: trained deskew code, trims, reference trim, reference less the steady midpoint | short: the same |
|---|---|---|
| tt | 63, 14/14, 15, -2.4 mV | 58, 15/15, 0, -3.6 mV |
| ss_hot | 61, 15/14, 15, -2.0 mV | 61, 15/15, 5, +2.6 mV |
| ss_cold | 30, 14/14, 5, -11.5 mV | 73, 15/15, 0, -0.7 mV |
| ff_cold | 40, 14/14, 16, -2.5 mV | 35, 15/15, 0, -7.3 mV |

On the short route the clock pads average 14 to 19 mV above the data's steady midpoint (review V7), so the reference scan often ends at trim code 0. `doc/plots/eye_long_ss_hot.png` and `doc/plots/eye_short_ss_cold.png` show the slicer input at the slow corners (`python3 -m benches.plot_eye` on the waveforms of `signoff sim signoff/lane.toml lane_long --corner ss_hot --at wire_scale=1` and `lane_short --corner ss_cold` runs of the same design, whose figures equal the whole run's). `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png` come from the typical lanes of the previous design, before the spine, the new deskew line, slicer and reference, and are not remade yet. The channel's loss and crosstalk are in `doc/plots/channel_loss.png`.

### Model against the lane

| corner | long: height, width, sampling point | short: height, width, sampling point |
|---|---|---|
| tt | 0.4%, 1.9%, 2.4 ps | 0.6%, 0.0%, 2.8 ps |
| ss_hot | 4.5%, 7.0%, 6.5 ps | 1.5%, 5.8%, 6.7 ps |
| ss_cold | 12.1%, 37.5%, 5.3 ps | 0.6%, 1.9%, 2.8 ps |
| ff_cold | 0.6%, 0.0%, 0.7 ps | 2.0%, 3.6%, 5.7 ps |

The limits are 20% and 4 ps (model against schematic, over each lane run's own patterns). The model superposes rising and falling edge responses, which brought the short route from 14 to 45% down to within 6%. The sampling point misses at ss_hot on both routes, at ss_cold on the long route and at ff_cold on the short route, and the long route's model eye is too narrow at ss_cold, where its edge responses end 5.5% short of the step. These appeared when the spine, the wider clock buffer, the rebuilt deskew line and the tracking reference were brought together (3.7 and 1.8 ps on the long route at ss_hot and ss_cold before), and they are not analysed yet.

| figure (model bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| long eye height at 1e-15 | 68.4 mV | 47.6 mV | -45.7 mV | 78.9 mV |
| long eye width at 1e-15 | 0.474 UI | 0.376 UI | 0 | 0.492 UI |
| long timing margin (limit 0.2 UI) | 0.158 UI | 0.058 UI | -0.169 UI | 0.135 UI |
| long clock-line crosstalk, worst case | 4.7 ps | 5.5 ps | 5.2 ps | 4.0 ps |
| short eye width at 1e-15 | 0.633 UI | 0.467 UI | 0.519 UI | 0.716 UI |
| short timing margin | 0.226 UI | 0.135 UI | 0.161 UI | 0.306 UI |
| edge settling against the step, long and short (limit 2%) | -2.35%, -0.06% | -1.93%, -0.28% | -5.47%, -0.20% | -2.82%, +0.02% |
| receive clock path less data path at code 0, long | 146.5 ps | 193.9 ps | 179.5 ps | 114.9 ps |
| training of 17 bits, long and short | 2.31 us, 2.39 us | 2.24 us, 2.39 us | 2.31 us, 2.39 us | 2.31 us, 2.32 us |

The long route's timing margin misses its limit at every corner. The worst-case crosstalk of the clock line's aggressor takes 4 to 5.5 ps against the 1 to 1.5 ps that the plan budgeted, and peak distortion's 1e-15 eye is narrower than the transistor eye over 128 bits. The model bench's ss_cold long-route eye is closed only in the model: the lane there is error-free with 137 mV. `doc/plots/bathtub_long.png` shows the model's bathtubs at the four corners with the trained sampling points (model, `python3 -m benches.plot_bathtub` on the parameter sets of `signoff sim signoff/lane.toml model --corner C` runs of the same design, each with its printed `long_deskew_code`; their figures equal the whole run's). At ss_cold the model's curve stays at 1.

### Split dies

Each case runs at tt process and temperature, with the transmitting die and the receiving die at opposite supply and resistor extremes (review S1). The blocks and the training run split the same way.

| case | long: errors, eye height, reference less the steady midpoint (limit 5 mV) | short: the same |
|---|---|---|
| far die slow (0.665 V, resistors +15%) against near die fast (0.735 V, -15%) | 0 of 128, 132.9 mV, -6.8 mV | 0 of 128, 368.8 mV, -2.2 mV |
| far die fast (0.735 V, -15%) against near die slow (0.665 V, +15%) | 0 of 128, 195.5 mV, -3.5 mV | 0 of 128, 540.3 mV, -3.6 mV |

The long route with the far die slow misses the reference row by 1.8 mV, and the cause is not analysed yet.

### Doubled wire loads

With every wire load doubled (`wire_scale = 2`, the specification's fourth step), the lanes train and run again from the block benches at the doubled loads (lane benches of the same whole run).

| figure | plain loads | doubled loads | change |
|---|---|---|---|
| long eye height at ss_hot | 119.9 mV | 104.3 mV | -15.5 mV |
| long eye height at ss_cold | 137.4 mV | 127.3 mV | -10.1 mV |
| short eye width at ss_hot | 0.813 UI | 0.797 UI | -0.016 UI |
| short eye width at ss_cold | 0.828 UI | 0.844 UI | +0.016 UI |
| long energy at tt | 0.2439 pJ/b | 0.2557 pJ/b | +0.0118 pJ/b |
| short energy at tt | 0.1452 pJ/b | 0.1573 pJ/b | +0.0121 pJ/b |
| long bit errors at tt, ss_hot, ss_cold | 0, 0, 0 of 128 | 0, 10, 10 of 128 | |
| short bit errors at tt, ss_hot, ss_cold | 0, 0, 0 of 128 | 0, 12, 10 of 128 | |

With doubled loads both routes make errors at the slow corners although their eyes stay open, and the model's sampling point lies 8 to 21 ps from the lane's there, so the trained code misses the eye. This is not analysed yet (`signoff/pending`).

### Energy at tt

Energy is one data bit's path plus one sixteenth of the forwarded clock path, clock buffers and spine included, from a separate supply source for each block group, over one PRBS period (127 UI) after start-up (fJ/b, clock groups already divided by 16). Bench drivers and the stand-ins for the other sixteen bits are not counted.

| group | long | short |
|---|---|---|
| serializer and its clock buffers | 3.3 | 3.3 |
| predriver | 21.5 | 21.1 |
| driver segments (termination current on the long route) | 164.0 | 72.9 |
| termination and reference | 0.2 | 0.0 |
| slicers, trim DACs and latches | 1.4 | 1.3 |
| dividers and demux | 1.9 | 1.9 |
| deskew lines | 20.1 | 19.3 |
| forwarded clock path over 16 (receiver 1.2 and 1.0, buffers and spine 6.1) | 31.5 | 25.5 |

### Block benches

| bench | what it shows | result (schematic, same whole run) |
|---|---|---|
| `channel` | the bare ladders between 50 ohm ports, and the pulse check | short loss 2.06 dB, long loss 6.46 dB, far-end crosstalk -26.0 dB, pulse error 0.008% |
| `tx_pulse` | widths of an isolated 1 and an isolated 0 at the pad, both routes, every corner and both wire scales (review V5) | differences -2.67 to +2.42 ps, all within 3 ps |
| `slicer_latch` | slicer, NOR latch and 1:4 demux, 5 mV and 300 mV of both signs at both common modes (review R1) | 32 decisions, none lost, at every corner |
| `slicer_offset` | 30 fixed seeds at three common modes with the logic's trim search (review R8, V8, V9) | trimmed 8.8 to 10.0 mV (limit 12), trim span 53.2 to 64.9 mV (at least 50), untrimmed 51.3 to 61.5 mV, net trim current into vref 62 to 90 nA |
| `slicer_decision` | 5 mV decision time at the long tap, VDD/2 and 0.3675 V (review R8, V9) | 25.5 ps at ss_hot, 30.3 ps at ss_cold (limit 40) |
| `deskew` | delay of `clk_deskew` at all 128 codes in one transient | range 132.3 ps at ff_cold (limit 78), largest step 3.19 ps at ss_hot (limit 4); a decrease of 0.21 ps at ff_cold |
| `clock_skew` | falling ckbd less falling ckd less half a period through receiver, buffers, spine and both deskew lines (review V4) | 0.18 to 0.22 ps at every corner without mismatch; -11.7 ps worst of 30 seeds at tt (limit 2, open) |
| `divider_phase` | two `rx_divider2` pairs started in opposite states are in phase after one reset (review R9) | 0 ps at tt |
| `logic` | the logic of both dies in Icarus around the lane model, ten cases | 10 cases, 3 failures (open), 0 unknown outputs after reset, training 2.31 us |

Open rows, benches and faults are listed, each with its reason, in `signoff/pending`.

## Logic and training

The logic is SystemVerilog under `rtl/`, one module a file, with two separate tops: `viepp_tx` on the transmitting die and `viepp_rx` on the receiving die. They share only the 17 data bits, the forwarded clock and a sideband of one clock and one data wire each way. `rtl/README.rst` gives the ports, the training states with their time-outs, the sideband frames and the register map.

- The transmitting die takes a 16-bit word per data bit at 1 GHz, runs the outer 2:1 stage at 2 GHz into each bit's eight 2 Gb/s streams, and carries a PRBS7 generator per bit, the alignment frame, lane repair onto the spare and the route's segment functions.
- The receiving die captures each bit's eight decisions on that bit's own 2 GHz clock (ck2o), pairs them into a word and passes it through a small FIFO with Gray pointers into the 1 GHz word clock. Word alignment, a self-synchronising PRBS7 checker per bit, the register block and the training sequencer follow.
- Training runs offset calibration on all 34 slicers (a binary search with a majority vote per step, and the final code tested too), deskew by eye centring (a coarse sweep of every fourth code, then both window edges refined), a vertical scan of the reference trim in rx_reference at the trained phase, repair of a failed bit onto the spare, word alignment, a PRBS7 check and link-up. In the coarse sweep the errors of each run of errored codes between two clean runs are summed, so an eye crossing that falls between two sweep points still counts as an edge. A bit whose deskew search or reference scan fails is moved onto the spare. Every state that waits has a time-out, and a write of the route mode restarts training.

The `logic` bench runs both tops in Icarus through cocotb, with the data path closed around the Python lane model of each of the 17 bits (`benches/logic_*.py`, `benches/logic_top.sv`) on the typical parameter sets in `tests/cases/`. `benches/train.py` runs the same logic on one route's parameter set, and the lane and model benches use the codes of bit 0 that it trains.

## Model

The model is Python under `model/`. At each corner the block benches (`benches/blocks.py`) simulate the transistor blocks through the corner's header and netlist and fill one parameter set a route (`model/parameters.py`):

- the victim's rising and falling edge responses at the slicer input and the two crosstalk pulses, with the driver, predriver, final muxes, channel and front end on transistors in the route's segment functions, and the steady levels, the clock pads' average and the reference at each of its 32 trim codes;
- the clock path from a transmit ck8 edge to each slicer's sampling instant at every deskew code (the forwarded clock path run whole at code 64, and the deskew line stepped through its codes in one transient, driven by a replay of one recorded period of the spine's far tap), the data crossing from the same edge, and the clock line's crosstalk;
- the slicer's offset at each trim code, its aperture and decision time, and the block energies.

The steady levels are two operating points with the data held, solved with KLU as every transient is. The edge responses are held for 2 ns on the long route, where the line's skin-effect branch settles over about 1.2 ns, and for 0.625 ns on the short route, and the data bench stops if the rising edge heads for a level more than 1.5% of the step away from the steady levels.

The short route's assist segments drive only in the UI after a transition, so the driver is not linear in the data, and the model superposes transitions rather than bits: each rising edge adds the rising response and each falling edge the falling one. `model/pda.py` finds the worst-case pattern for those responses and both aggressors at their worst alignment, and the 1e-15 contour with 1 mV rms noise and 0.4 ps rms random jitter (Q = 7.94). The sampling phase is folded onto the data eye at the median crossing of the PRBS7 pattern's edges, which on the long route comes 3.0 to 3.6 ps before the isolated edge's. The timing margin is the distance from the sampling point that the logic trained to the nearer edge of that contour, less the worst-case clock-line crosstalk. The `model` bench characterises the long route. Each `lane_short` job runs the short route's block benches anyway and prints the short route's settling and budget figures itself. `model/pda.py` also gives a bathtub estimate (error rate of the worst-case pattern against phase, with the same noise and jitter), plotted by `make plots-corners` from the run folders of a whole sign-off run. `model/link.py` is the lane model that the logic bench closes its loops around, and `model/superpose.py` builds the slicer input over a transistor run's exact victim and aggressor patterns. The lane benches measure that waveform's eye as they measure the transistor eye and print the differences in height, width and sampling point.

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
