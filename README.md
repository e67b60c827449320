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

 pad --> rx_termination, rx_reference --> rx_slicer even (CK rise) --> rx_sr_latch --> rx_demux2 (4 GHz) --> rx_demux2 (2 GHz) x2 --> q0..q7
                                      \-> rx_slicer odd (CK fall)  --> rx_sr_latch --> rx_demux2 (4 GHz) --> rx_demux2 (2 GHz) x2 -/
 padp, padn --> clk_receiver --> clk_buffer x2 (17 bits) --> clk_deskew x2 per bit --> slicers, rx_divider2 (8 to 4 to 2 GHz) --> ck2o
```

Each leaf block is one subcircuit in `spice/`, with the reason for each size beside the device. The parents `tx_driver`, `tx_bit`, `tx_clock`, `rx_bit`, `rx_clock` and `lane` group them.

## Results

The figures below come from the schematic: ngspice 45 transient runs of the whole lane on the ASAP7 models, with one data bit and the forwarded clock path on transistors, both channels with their aggressors, at the typical corner (tt, 0.70 V, 25 C). Each lane run simulates 200 bits of PRBS7 at 16 Gb/s and compares 144 of them. It is a short run and shows no low error rate. The lane figures come from the benches' own command (`python3 -m benches.lane long` and `short`) with the tt corner's header, which is what `signoff sim signoff/lane.toml lane_long --corner tt` runs, and the channel figures from `signoff sim signoff/lane.toml channel`.

| figure at tt | long route (11 mm) | short route (3.5 mm) | source |
|---|---|---|---|
| bits compared | 144 | 144 | schematic, lane run |
| bit errors | 0 | 0 | schematic, lane run |
| eye height at the slicer input | 152.7 mV | 432.3 mV | schematic, lane run |
| eye width at the slicer input | 0.80 UI | 0.83 UI | schematic, lane run |
| energy per bit | 0.228 pJ/b (limit 0.6) | 0.130 pJ/b (limit 0.5, stretch 0.3) | schematic, lane run |
| reference less the midpoint of the steady levels | +2.1 mV | +9.8 mV | schematic, lane run |
| deskew code (bench rule) | 55 | 68 | |

| channel figure | value | locked window | source |
|---|---|---|---|
| short route loss at 8 GHz | 2.06 dB | 2.0 to 2.2 dB | schematic RLGC model, channel run |
| long route loss at 8 GHz | 6.46 dB | 6.0 to 6.6 dB | schematic RLGC model, channel run |
| long route far-end crosstalk at 8 GHz | -26.0 dB | -27 to -25 dB | schematic RLGC model, channel run |
| ladder pulse against the inverse FFT of its S21 | 0.008% | at most 5% | schematic RLGC model, channel run |

The eyes at the slicer input are in `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png`, and the channel's loss and crosstalk in `doc/plots/channel_loss.png`. Both slicers run trim code 16. The deskew code of each route is fixed in its deck (`benches/lane_long.sp`, `benches/lane_short.sp`): it is the code whose delay in the deskew bench at tt puts the sampling clock edge on the eye centre of the typical lane run, and the run confirms it within 3 ps. The logic is to train both codes on the model later.

Energy at tt breaks down as follows (fJ/b, the clock groups already divided by 16).

| group | long | short |
|---|---|---|
| serializer and its clock buffers | 3.2 | 3.2 |
| predriver | 13.5 | 13.7 |
| driver segments (termination current on the long route) | 162.1 | 67.8 |
| termination and reference | 4.4 | 4.4 |
| slicers and latches | 1.2 | 1.1 |
| dividers and demux | 2.8 | 2.8 |
| deskew lines | 17.8 | 19.5 |
| forwarded clock path over 16 | 23.1 | 17.7 |

Energy per bit is one data bit's path plus one sixteenth of the forwarded clock path, clock buffers included, from a separate supply source for each block group, over one PRBS period (127 UI) after start-up. Bench drivers and the sixteen dummy clock loads are not counted.

The same benches run at the other corners with the codes fixed at tt. The first cut is not tuned there, and these rows stay open.

| corner | long route: errors, eye height, width, sampling offset | short route: errors, eye height, width, sampling offset |
|---|---|---|
| ss_hot (0.665 V, 105 C) | 0 of 144, 110.0 mV, 0.80 UI, -8.9 ps | 1 of 144, 286.6 mV, 0.59 UI, +1.0 ps |
| ss_cold (0.665 V, 0 C) | 7 of 144, 106.9 mV, 0.81 UI, -9.7 ps | 1 of 144, 297.6 mV, 0.69 UI, -15.5 ps |
| ff_cold (0.735 V, 0 C) | 7 of 144, 176.2 mV, 0.78 UI, +18.1 ps | 32 of 144, 558.7 mV, 0.84 UI, +24.1 ps |

These come from the schematic, from the lane benches of one whole `signoff run signoff/lane.toml`. The sampling offset is the even slicer's clock edge less the eye centre. The clock path on the receiving die holds about 180 ps of silicon delay that the data path does not, so with a deskew code fixed at tt the sampling point moves by up to a third of a UI across the corners. The errors at the fast corner follow from it, and the trained codes are to remove it.

With every wire load doubled (`wire_scale = 2`, the specification's stretch rows), the same run gives 0.235 and 0.135 pJ/b at tt, 0.007 and 0.005 pJ/b more than the plain loads. At ss_hot the long route's eye closes (-83.9 mV) and the short route's width falls to 0 UI with the codes fixed at tt. These rows gate nothing and are reported as they stand.

Block benches that CI runs beside the lane:

| bench | what it shows | result (schematic) |
|---|---|---|
| `slicer_latch` | slicer, NOR latch and 1:4 demux with 5 mV and 300 mV inputs of both signs at both common modes, at tt: each decision is held through the next reset phase and delivered | 32 decisions, 0 not held |
| `divider_phase` | two `rx_divider2` pairs started in opposite states are in phase after one reset, at tt | 0 ps apart after reset (125 ps before) |
| `deskew` | delay of `clk_deskew` at all 128 codes | range 117.0 ps at ff_cold, largest step 1.83 ps at ss_hot and 1.86 ps at ss_cold, monotonic |
| `channel` | the bare ladders between 50 ohm ports, and the pulse check | the channel table above |

The `slicer_latch` bench also counts 4 decisions of the 32 against the sign of a 5 mV input, because the slicer's offset at trim code 16 is up to about 7 mV at the short route's common mode. Calibration is to take it out. The duty error of the deskew line reaches 4.8 ps at ss_hot, above the plan's 2 ps for receiver, buffer and deskew together.

Open rows, benches and faults are listed, each with its reason, in `signoff/pending`. The slow and fast corners are run and printed but not yet tuned.

## Use

Two commands do the whole set-up on a fresh machine with the tools below installed. The first runs the typical lane on both routes and the channel bench, then prints the table above. The second runs the tests of the measurement code.

```
make lane
make test
```

`make signoff` runs the whole sign-off, as CI does.

## Tools

- ngspice 45, with the ASAP7 kit under `$PDK_ROOT` (models and the OSDI build of BSIM-CMG).
- Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, cocotb, matplotlib, pytest), which `make` installs.
- `signoff`, the sign-off command installed on the machine. It runs the project's benches at the corners of `signoff/lane.limits.toml` and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the parents, and the channel ladders |
| `benches/` | the bench decks and their Python drivers |
| `model/` | the link model and the measurement code (bit compare, eye, energy) |
| `tests/` | pytest tests of the measurement code, with `tests/cases/` for inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
