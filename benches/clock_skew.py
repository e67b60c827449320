import argparse
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blocks, dies, mismatch
from benches.spice_run import BenchError, environment, run_ngspice
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent

UI = 62.5e-12
PERIOD = 2 * UI  # ck8
MAX_STEP = 2e-12  # as the lane; 4 ps moved the skew by 0.4 ps, 3 ps by 0.28 ps under mismatch
SUPPLY_RAMP = 100e-12

# The long route delivers the forwarded clock as a near sine of about 180 mV a line at tt.
# A sine source keeps the stimulus's own duty exact, so the skew is the receiving path's.
SOURCE_OFFSET = 0.45  # of vdd, behind 50 ohm into the 50 ohm termination
SOURCE_AMPLITUDE = 0.26
SOURCE_RESISTANCE = 50.0
PAD_CAP = 150e-15
SLICER_INPUT = 0.225  # of vdd, both slicer inputs at the long route's reference tap

CODES = (0, 32, 64, 96, 127)
# Line delay bounds at codes 0 and 127 for the line deck's slots. With every wire load doubled
# at ss_hot the line took 209.7 to 376.0 ps, and a slot too short stops the bench.
LINE_BOUND = (250e-12, 500e-12)
# Code 127 switches in every load of both lines. In a 30-seed run at codes 0 and 127 at tt
# its skew was the larger on 26 seeds and its worst twice code 0's, so the run keeps it alone.
MISMATCH_CODES = (127,)
MISMATCH_CORNER = "tt"
SEEDS = range(1, 31)
MISMATCH_INSTANCES = ("Xrx_clock", "Xdsk_ck", "Xdsk_ckb")

# TIMING
# The receiver's bias loop settles to about 0.02 ps of skew within 0.35 ns at tt. The corner
# run leaves more. After a code change two periods are left for the loads, and an edge is
# measured only if it entered the line after that and both it and its partner left before
# the next change. DELAY_MARGIN covers the line's delay from the deskew bench's sharper edge
# to the spine's. Under mismatch at tt an edge that entered the line at 0.35 ns still came
# out up to 0.15 ps from one entering 0.25 ns later (0.12 ps with each seed's own receiver
# trip points as start values), so the mismatch run keeps 0.4 ns.
START_SETTLE = 1.0e-9
MISMATCH_START_SETTLE = 0.4e-9
CODE_SETTLE = 2 * PERIOD
DELAY_MARGIN = 30e-12
WINDOW = 2 * PERIOD  # holds two falling edges of ckd, one for each state of the divider
PARTNER_LAG = 0.75 * PERIOD  # the partner edge of ckbd leaves within this of its ckd edge
PERIOD_TOLERANCE = 1e-12  # ckd edges inside a window must be a period apart
# The mismatch run stops this long after the partner's latest place behind the last ckd edge
# that the nominal run puts inside its window, for the seeds' own shift of that edge
MISMATCH_STOP_MARGIN = 20e-12

# SLICER STAND-IN
# Here the slicers only load ckd and ckbd, so each is the StrongARM core of the netlist's
# rx_slicer: the clocked tail, the pair, the cross-coupled devices and the resets. The trim
# DAC, its bias and the input switches are left out and the pair's gates sit on sources,
# the reference gate 2 mV above the data gate so that the core decides at once instead of
# balancing (about the trim offset at code 16). The cores cut the device evaluation time by a
# fifth, and with KLU and the looser tolerances no seed's skew at tt moved by more than
# 0.013 ps.
CORE = "rx_slicer_core"
CORE_DEVICES = ("ntail", "nin_data", "nin_ref", "npx_data", "npx_ref", "nnx_data", "nnx_ref",
                "nrst_xd", "nrst_xr", "nrst_on", "nrst_op")
CORE_PORTS = ("gate_data", "gate_ref", "ck", "outp", "outn", "vdd", "vss")
CORE_OFFSET = 2e-3  # V


@dataclass
class Window:
    code: int
    change: float  # time at which the code is applied
    start: float  # ckd edges measured from here
    stop: float
    delay: float  # of the line at this code


def schedule(codes, delays, start_settle=START_SETTLE):
    """Code changes and measuring windows of one transient, from the line delay at each code."""
    windows = []
    change = 0.0
    for index, code in enumerate(codes):
        if code not in delays:
            raise BenchError(f"no line delay for code {code}")
        settle = start_settle if index == 0 else CODE_SETTLE
        start = change + settle + delays[code] + DELAY_MARGIN
        windows.append(Window(code, change, start, start + WINDOW, delays[code]))
        change = start + WINDOW + PARTNER_LAG
    return windows, change


def code_sources(windows, vdd):
    """PWL sources of the seven code bits, each changing at its window's change time."""
    lines = []
    for bit in reversed(range(blocks.DESKEW_BITS)):
        points = [(0.0, (windows[0].code >> bit) & 1)]
        for window in windows[1:]:
            level = (window.code >> bit) & 1
            if level != points[-1][1]:
                points += [(window.change, points[-1][1]), (window.change + blocks.EDGE, level)]
        text = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points)
        lines.append(f"Vcode{bit} code{bit} 0 pwl({text})")
    return lines


# DECK

def slicer_core(env):
    """A file holding the StrongARM core of the netlist's rx_slicer as CORE."""
    text = Path(env["netlist"]).read_text(errors="replace")
    lines = dies.joined_lines(dies.subcircuit_text(text, "rx_slicer"))
    devices, nets = {}, set()
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0].lower() in CORE_DEVICES:
            devices[fields[0].lower()] = line
            nets.update(field.lower() for field in fields[1:5])
    missing = [name for name in CORE_DEVICES if name not in devices]
    if missing:
        raise BenchError(f"rx_slicer holds no {', '.join(missing)} for its stand-in")
    inner = nets - set(CORE_PORTS)
    if inner - {"tail", "x_data", "x_ref"}:
        raise BenchError(f"the slicer core reaches nets outside it: {', '.join(sorted(inner))}")
    wires = [line for line in lines[1:-1]
             if line.split()[0].lower().startswith("cw_") and line.split()[1].lower() in inner | {"outp", "outn"}]
    body = [f".subckt {CORE} {' '.join(CORE_PORTS)}", *(devices[name] for name in CORE_DEVICES), *wires,
            f".ends {CORE}"]
    path = env["folder"] / f"{CORE}.sp"
    path.write_text("\n".join(body) + "\n")
    return path


def circuit(env, windows, receiver_start):
    vdd = env["vdd"]
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})"
    lines = [
        "* viepp clock skew bench, forwarded clock to the lane's bit at the far spine tap",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {REPOSITORY / 'spice' / 'rx_clock.sp'}",
        f".include {slicer_core(env)}",
        "",
        "* SUPPLIES, RAMPED AS IN THE LANE",
        f"Vck_crx vdd_crx 0 {ramp}",
        f"Vck_cbuf vdd_cbuf 0 {ramp}",
        f"Vrx_dsk vdd_dsk 0 {ramp}",
        f"Vrx_load vdd_load 0 {ramp}",
        f"Vbench vdd_bench 0 {ramp}",
        f"Vbench_rx vdd_bench_rx 0 {ramp}",
        "",
        "* FORWARDED CLOCK AT THE PADS",
        f"Vclock_p clock_p 0 sin({{{SOURCE_OFFSET}*vdd}} {{{SOURCE_AMPLITUDE}*vdd}} {1 / PERIOD:.6e} 0 0 0)",
        f"Vclock_n clock_n 0 sin({{{SOURCE_OFFSET}*vdd}} {{{SOURCE_AMPLITUDE}*vdd}} {1 / PERIOD:.6e} 0 0 180)",
        f"Rclock_p clock_p rx_ckp {SOURCE_RESISTANCE:g}",
        f"Rclock_n clock_n rx_ckn {SOURCE_RESISTANCE:g}",
        f"Cpad_p rx_ckp 0 {PAD_CAP:.3e}",
        f"Cpad_n rx_ckn 0 {PAD_CAP:.3e}",
        "Vterm_en term_en 0 {vdd}",
        "Xterm_ckp rx_ckp term_en vdd_crx 0 rx_termination",
        "Xterm_ckn rx_ckn term_en vdd_crx 0 rx_termination",
        "",
        "* RECEIVER, BUFFERS AND SPINES",
        "Xrx_clock rx_ckp rx_ckn ck ckb vdd_crx vdd_cbuf 0 rx_clock",
        "",
        "* SIXTEEN DUMMY BITS ON EACH PHASE",
        *blocks.dummy_deskew_inputs("ck"),
        *blocks.dummy_deskew_inputs("ckb"),
        "",
        "* THE LANE'S BIT AT THE FAR TAP, DESKEW LINES AND THEIR LOADS AS IN RX_BIT",
        *code_sources(windows, vdd),
        f"Xdsk_ck ck {blocks.code_pins()} ckd vdd_dsk 0 clk_deskew",
        f"Xdsk_ckb ckb {blocks.code_pins()} ckbd vdd_dsk 0 clk_deskew",
        f"Vslicer_in slicer_in 0 {{{SLICER_INPUT}*vdd}}",
        f"Vslicer_ref slicer_ref 0 {{{SLICER_INPUT}*vdd+{CORE_OFFSET:g}}}",
        f"Xslc_even slicer_in slicer_ref ckbd outp_even outn_even vdd_load 0 {CORE}",
        f"Xslc_odd slicer_in slicer_ref ckd outp_odd outn_odd vdd_load 0 {CORE}",
        "Vrst rst 0 0",
        "Xret rst ckd ckdb rst_div vdd_load 0 rx_reset_retime",
        "Xdiv4 ckd ckdb rst_div ck4 ck4b vdd_load 0 rx_divider2",
        "Xbal ckbd vdd_load 0 rx_clock_balance",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("ckd", "ckbd", "ckdb", "rst_div", "outp_even", "outn_even",
                                                               "outp_odd", "outn_odd", "ck4", "ck4b")),
        "",
        # The clock path has no operating point, so the run starts from zero with the
        # coupling nodes at the charge they hold with the clock running
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in receiver_start.items()),
        "",
    ]
    return lines


PROBES = ["v(ck)", "v(ckb)", "v(ckd)", "v(ckbd)"]


def control(env, stop, runs):
    """One thread, the OSDI model, then for each run its alter lines, the transient and its file."""
    # KLU and the looser reltol and trtol took a fifth off two mismatch seeds at tt and moved
    # their skew by 0.003 ps at most
    lines = [".control", "set num_threads=1", f"pre_osdi {env['osdi']}", "option klu reltol=2e-3 trtol=14",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"save {' '.join(PROBES)}"]
    for alters, waveform_file in runs:
        lines += alters
        lines += [f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic", f"wrdata {waveform_file} {' '.join(PROBES)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


# MEASUREMENTS

def sampling_skews(time, ckd, ckbd, vdd, start, stop):
    """Falling ckbd less the falling ckd before it, less half a period, for each ckd edge in a window."""
    odd = crossings(time, ckd, vdd / 2, rising=False)
    even = crossings(time, ckbd, vdd / 2, rising=False)
    inside = odd[(odd >= start) & (odd < stop)]
    if len(inside) < 2:
        raise BenchError(f"{len(inside)} falling edges of ckd between {start * 1e12:.1f} and {stop * 1e12:.1f} ps,"
                         " at least 2 expected")
    spacing = np.diff(inside)
    if np.any(np.abs(spacing - PERIOD) > PERIOD_TOLERANCE):
        raise BenchError(f"falling edges of ckd between {start * 1e12:.1f} and {stop * 1e12:.1f} ps are"
                         f" {', '.join(f'{value * 1e12:.2f}' for value in spacing)} ps apart, not one period")
    skews = []
    for edge in inside:
        later = even[(even > edge + PERIOD / 4) & (even < edge + PARTNER_LAG)]
        if len(later) != 1:
            raise BenchError(f"no single falling edge of ckbd half a period after ckd at {edge * 1e12:.1f} ps")
        skews.append(later[0] - edge - UI)
    return skews


def far_tap_skews(time, ck, ckb, vdd, start, stop):
    """The same figure at the deskew inputs, the falling ckb less the falling ck before it."""
    return sampling_skews(time, ck, ckb, vdd, start, stop)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BenchError("no skew to take the worst of")
    if not all(np.isfinite(values)):
        raise BenchError("a skew is not a finite number")
    return max(values, key=abs)


def read_run(path, windows, vdd, stop):
    """Worst sampling skew in each window and at the far tap, from one run's waveforms."""
    wave = load(path, PROBES, stop_time=stop)
    time = wave["time"]
    by_code = {}
    far_tap = []
    for window in windows:
        by_code[window.code] = worst(sampling_skews(time, wave["v(ckd)"], wave["v(ckbd)"], vdd,
                                                    window.start, window.stop))
        # the far tap is read where the measured edges entered the line
        far_tap += far_tap_skews(time, wave["v(ck)"], wave["v(ckb)"], vdd, window.start - window.delay,
                                 window.stop - window.delay)
    return by_code, worst(far_tap)


# LINE DELAY AND RECEIVER START

def line_slot(code):
    """Slot of one code in the line deck: both pulses, their rising edges and the bound on the delay."""
    bound = LINE_BOUND[0] + (LINE_BOUND[1] - LINE_BOUND[0]) * code / (blocks.DESKEW_CODES - 1)
    return blocks.DESKEW_LEAD + (blocks.DESKEW_PULSES - 1) * PERIOD + UI + bound + blocks.DESKEW_MARGIN


def line_delays(env, codes):
    """Falling-edge delay of one deskew line at each code, from the deskew block bench's deck."""
    waveform = "clock_skew_delays.txt"
    (env["folder"] / waveform).unlink(missing_ok=True)
    deck, starts = blocks.deskew_deck(env, list(codes), [line_slot(code) for code in codes], waveform)
    run_ngspice(env["folder"], "clock_skew_delays", deck)
    wave = load(env["folder"] / waveform, blocks.DESKEW_PROBES, stop_time=starts[-1])
    return dict(zip(codes, blocks.slot_delays(wave, starts, env["vdd"])))


def receiver_start(env):
    """Trip points of the receiver's inputs less the pads' mean, as the coupling nodes' start values."""
    deck = [
        "* viepp clock skew bench, receiver trip points",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "Vsupply vdd 0 {vdd}",
        f"Vpad pad 0 {{{SOURCE_OFFSET / 2}*vdd}}",
        "Xreceiver pad pad ckr ckbr vdd 0 clk_receiver",
        ".control", "set num_threads=1", f"pre_osdi {env['osdi']}", "op",
        "print v(xreceiver.ap) v(xreceiver.an)", "quit", ".endc", ".end",
    ]
    log = run_ngspice(env["folder"], "clock_skew_trip", "\n".join(deck) + "\n")
    names = ["v(xreceiver.ap)", "v(xreceiver.an)"]
    values = blocks.print_values(log, names)
    if any(len(values[name]) != 1 for name in names):
        raise BenchError(f"{log}: the receiver's trip points were not printed")
    # the pads start at zero and charge to the source's mean through the termination
    mean = SOURCE_OFFSET / 2 * env["vdd"]
    return {"xrx_clock.xreceiver.ap": values[names[0]][0] - mean,
            "xrx_clock.xreceiver.an": values[names[1]][0] - mean}


# BENCH

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def window_falls(path, window, vdd, stop):
    """Falling edges of ckd inside one window of a run."""
    wave = load(path, ["v(ckd)"], stop_time=stop)
    falls = crossings(wave["time"], wave["v(ckd)"], vdd / 2, rising=False)
    return falls[(falls >= window.start) & (falls < window.stop)]


def nominal(env, delays, start):
    """Worst skew at each code, the far tap's, and the ckd falls of the last code's window."""
    windows, stop = schedule(CODES, delays)
    waveform = "clock_skew_codes.txt"
    (env["folder"] / waveform).unlink(missing_ok=True)
    deck = circuit(env, windows, start) + control(env, stop, [([], waveform)])
    run_ngspice(env["folder"], "clock_skew_codes", "\n".join(deck) + "\n")
    by_code, far_tap = read_run(env["folder"] / waveform, windows, env["vdd"], stop)
    return by_code, far_tap, window_falls(env["folder"] / waveform, windows[-1], env["vdd"], stop)


def mismatch_stop(window, falls):
    """End of a mismatch run: the nominal ckd falls, at their phase, put in its window."""
    if not len(falls):
        raise BenchError("the nominal run has no ckd fall to place the mismatch window by")
    phase = falls[-1] % PERIOD
    first = np.ceil((window.start - phase) / PERIOD) * PERIOD + phase
    expected = np.arange(first, window.stop, PERIOD)
    if len(expected) < 2:
        raise BenchError(f"{len(expected)} ckd falls expected in the mismatch window, at least 2 needed")
    return expected[-1] + PARTNER_LAG + MISMATCH_STOP_MARGIN


def with_mismatch(env, delays, start, falls, seeds=SEEDS):
    windows, _ = schedule(MISMATCH_CODES, delays, MISMATCH_START_SETTLE)
    if MISMATCH_CODES[-1] != CODES[-1]:
        raise BenchError("the mismatch run places its window by the nominal run's last code")
    stop = mismatch_stop(windows[-1], falls)
    name = "clock_skew_mismatch"
    lines = circuit(env, windows, start)
    path = env["folder"] / f"{name}.sp"
    path.write_text("\n".join(lines + [".end"]) + "\n")
    devices = mismatch.transistors(path, MISMATCH_INSTANCES)
    runs = []
    for seed in seeds:
        waveform = f"{name}_{seed}.txt"
        (env["folder"] / waveform).unlink(missing_ok=True)
        runs.append((mismatch.alter_lines(mismatch.offsets(devices, seed)), waveform))
    run_ngspice(env["folder"], name, "\n".join(lines + control(env, stop, runs)) + "\n")
    results = {}
    for seed, (_, waveform) in zip(seeds, runs):
        results[seed] = read_run(env["folder"] / waveform, windows, env["vdd"], stop)
    return results, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.clock_skew")
    parser.parse_args(argv)
    figures = {}
    try:
        env = environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER not set; run through signoff")
        started = child_cpu()
        delays = line_delays(env, CODES)
        start = receiver_start(env)
        by_code, far_tap, falls = nominal(env, delays, start)
        figures["skew_ps"] = worst(by_code.values()) * 1e12
        for code, value in by_code.items():
            figures[f"skew_code{code}_ps"] = value * 1e12
        figures["far_tap_skew_ps"] = far_tap * 1e12
        for code in CODES:
            figures[f"line_delay_code{code}_ps"] = delays[code] * 1e12
        figures["cpu_nominal_s"] = child_cpu() - started

        if corner == MISMATCH_CORNER:
            started = child_cpu()
            results, devices = with_mismatch(env, delays, start, falls)
            figures["mismatch_skew_ps"] = worst(worst(codes.values()) for codes, _ in results.values()) * 1e12
            for code in MISMATCH_CODES:
                values = [codes[code] for codes, _ in results.values()]
                figures[f"mismatch_skew_code{code}_sigma_ps"] = float(np.std(values)) * 1e12
            figures["mismatch_far_tap_skew_ps"] = worst(tap for _, tap in results.values()) * 1e12
            figures["mismatch_far_tap_sigma_ps"] = float(np.std([tap for _, tap in results.values()])) * 1e12
            figures["mismatch_samples"] = len(results)
            figures["mismatch_devices"] = devices
            figures["cpu_mismatch_s"] = child_cpu() - started
    except (BenchError, WaveformError) as error:
        sys.exit(f"clock_skew: error: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
