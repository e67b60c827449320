import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import dies
from benches.spice_run import (LOOSE_TOLERANCES, SOURCE_STEPPING, BenchError, control, environment, pwl,
                               run_ngspice)
from model.energy import energy_per_bit
from model.parameters import Parameters, edge_settling_pct
from model.pda import Edge
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent

UI = 62.5e-12
PERIOD = 2 * UI  # ck8
STEP = 0.5e-12  # sample spacing of every stored pulse
MAX_STEP = 2e-12  # as the lane, and with its tolerances where the model compares with the lane
EDGE = 10e-12  # bench PWL edges into the kit-cell drivers
AGGRESSOR_EDGE = 15e-12

# Bench clock as in the lane: the ck8 source falls at CLOCK_DELAY + n*PERIOD, so ck8
# rises there behind its INVx2 driver. Rising edge n launches serial bit 2n (even
# stream) and the falling edge after it serial bit 2n+1 (odd stream).
CLOCK_DELAY = 120e-12
# Both streams change in the low half of ck8, because mux_d takes them at the rising
# edge and mux_dp, clocked the other way, at the falling edge after it.
STREAM_CHANGE = 85e-12  # source time of the change for edge n, less n*PERIOD

TRIM_CODES = 32
TRIM_MIDDLE = 16
DESKEW_CODES = 128
DESKEW_BITS = 7


@dataclass
class Route:
    name: str
    deck: str  # the lane's route deck, read for its settings and channel lines
    channel: str
    edge_periods: int  # ck8 periods each victim edge response is stored for
    aggressor_window_s: float  # stored length of each crosstalk pulse


# The long line's skin-effect ladder has a branch of about 1.2 ns, and its edges
# were still 1.9 to 2.8% short of the step after 11 ck8 periods. The long route holds
# each edge for 16 periods (2 ns), which costs about 40% more simulated time in its
# data run. Each edge carries an exponential tail fitted to its last 0.5 ns.
ROUTES = {
    "long": Route("long", "benches/lane_long.sp", "channel_long", 16, 1.0e-9),
    "short": Route("short", "benches/lane_short.sp", "channel_short", 5, 0.75e-9),
}
SETTLE_PERIODS = 3  # ck8 periods before the rising edge
EDGE_MARGIN = 20e-12  # run past the falling window, for the launch edge's own delay
AGGRESSOR_LEAD = 50e-12  # operating point to the first aggressor edge


# ROUTE SETTINGS

def route_settings(route):
    """The route deck's .param values and its element lines, by instance name."""
    text = (REPOSITORY / route.deck).read_text()
    params = {}
    elements = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", stripped[6:]):
                params[name] = float(value)
        elif stripped and stripped[0] in "XxRr":
            elements[stripped.split()[0].lower()] = stripped
    needed = [f"route_fn{bit}" for bit in range(16)] + ["route_ref_sel", "route_term_en", "route_vref"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise BenchError(f"{route.deck}: no .param for {', '.join(missing)}")
    for name in ("xdata_channel", "xclock_channel"):
        if name not in elements:
            raise BenchError(f"{route.deck}: no {name} line")
    return params, elements


# The clock path is run whole at one code and the deskew sweep gives the rest. The middle
# code keeps the measured edge clear of the run's start at every corner.
ANCHOR_CODE = 64


def function_sources(prefix="fn"):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{route_fn{bit}*vdd_tx}}" for bit in reversed(range(16))]


def function_pins(prefix="fn"):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(16)))


def trim_sources(prefix, code, vdd):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in reversed(range(5))]


def trim_pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(5)))


def group_drivers(route, env):
    """Group the data driver's slices and segments by the route's functions, and the clock's."""
    params, _ = route_settings(route)
    data = [int(params[f"route_fn{bit}"]) for bit in reversed(range(16))]
    return dies.group(env, data, CLOCK_FUNCTIONS)


def includes(env, names):
    if "dies" not in env:
        dies.prepare(env)
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {env['dies']}"]
    lines += [f".include {path}" for path in env["far_cells"]]
    lines += [f".include {path}" for path in dies.parents(env, names)]
    return lines


# REFERENCE

# Every bit's rx_reference filters the clock pads through 50k each into 2 pF. Decks with
# the clock pads lump the filters of the bits they do not hold into one.
FILTER_OHMS = 50e3
FILTER_FARADS = 2e-12
BITS = 17


def reference_lines(pads, supply, vdd, code=TRIM_MIDDLE):
    """One bit's rx_reference on the given pads, with its trim code and route centring."""
    return [
        "Vref_sel ref_sel 0 {route_ref_sel*vdd}",
        *trim_sources("vt", code, vdd),
        f"Xref {pads} {trim_pins('vt')} ref_sel vref {supply} 0 rx_reference",
        "Cw_vref vref 0 {0.15f*wire_scale}",
    ]


def held_pads(env):
    """A bench source at the clock pads' midpoint, for decks without the clock lines."""
    return [f"Vref_pads ref_pads 0 {env['clock_midpoint']:.6g}"]


def lumped_filters(count, node="others_vref"):
    return [f"Rothers_ckp rx_ckp {node} {{{FILTER_OHMS / count:.6g}*rscale}}",
            f"Rothers_ckn rx_ckn {node} {{{FILTER_OHMS / count:.6g}*rscale}}",
            f"Cothers {node} 0 {{{FILTER_FARADS * count:.6g}*cscale}}"]


# DATA EDGES

@dataclass
class DataPlan:
    """Times of the data and crosstalk benches, all in bench time."""
    rise_edge: int  # ck8 rising edge that launches the first 1
    fall_edge: int  # ck8 rising edge that launches the first 0 after the ones
    stop: float
    edge_window: float
    aggressor_low: float  # start of the aggressor edges, in the crosstalk run
    aggressor_high: float
    aggressor_stop: float
    aggressor_window: float


def data_plan(route):
    aggressor_edges = int(np.ceil(route.aggressor_window_s / PERIOD))
    rise_edge = SETTLE_PERIODS
    fall_edge = rise_edge + route.edge_periods
    window = route.edge_periods * PERIOD
    stop = CLOCK_DELAY + fall_edge * PERIOD + window + EDGE_MARGIN
    aggressor_low = AGGRESSOR_LEAD
    aggressor_high = aggressor_low + aggressor_edges * PERIOD
    aggressor_stop = aggressor_high + aggressor_edges * PERIOD
    return DataPlan(rise_edge, fall_edge, stop, window,
                    aggressor_low, aggressor_high, aggressor_stop, aggressor_edges * PERIOD)


def serial_pattern(plan, count):
    """Serial bits by index: bit 2n leaves on rising edge n, bit 2n+1 on the falling edge after it."""
    return [int(2 * plan.rise_edge <= index < 2 * plan.fall_edge) for index in range(count)]


def stream_sources(bits, vdd):
    edges = len(bits) // 2
    times = [0.0] + [STREAM_CHANGE + edge * PERIOD for edge in range(1, edges)]
    lines = []
    for name, offset in (("even", 0), ("odd", 1)):
        # inverted, because each stream passes one INVx2 kit cell
        levels = [1 - bits[2 * edge + offset] for edge in range(edges)]
        lines.append(pwl(f"{name}_src", f"{name}_src", times, levels, EDGE, vdd))
    return lines


def aggressor_source(name, start, vdd):
    return f"V{name} {name}_source 0 pwl(0 0 {start:.6e} 0 {start + AGGRESSOR_EDGE:.6e} {vdd:g}" \
           f" {start + UI:.6e} {vdd:g} {start + UI + AGGRESSOR_EDGE:.6e} 0)"


def clock_sources():
    return [
        f"Vck8_src ck8_src 0 pulse({{vdd_tx}} 0 {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {UI - EDGE:.4e} {PERIOD:.4e})",
        # The complement starts high, so ck8 and ck8b are never low together (the lane's
        # source is low for its first 57.5 ps, which leaves the final muxes in a false state)
        f"Vck8b_src ck8b_src 0 pulse(0 {{vdd_tx}} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {UI - EDGE:.4e} {PERIOD:.4e})",
        "Xdrv_ck8 0 vdd_bench ck8_src ck8 INVx2_ASAP7_75t_SL",
        "Xdrv_ck8b 0 vdd_bench ck8b_src ck8b INVx2_ASAP7_75t_SL",
    ]


DATA_GROUPS = ["tx_ser", "tx_pre", "tx_drv", "rx_fe"]
DATA_PROBES = ["v(ck8)", "v(rx_pad)"] + [f"i(v{group})" for group in DATA_GROUPS]


def data_supplies():
    return [
        "* SUPPLIES, ONE A BLOCK GROUP",
        "Vtx_ser vdd_ser 0 {vdd_tx}",
        "Vtx_pre vdd_pre 0 {vdd_tx}",
        "Vtx_drv vdd_drv 0 {vdd_tx}",
        "Vrx_fe vdd_fe 0 {vdd}",
        "Vrx_slc vdd_slc 0 {vdd}",
        "Vbench vdd_bench 0 {vdd_tx}",
    ]


def line_and_receiver(env, elements, vdd, aggressors, driver=None):
    """Driver, data channel with its aggressors, pads, front end and the slicers as the pad load."""
    if driver is None:
        driver = [f"Xdriver d dp {function_pins()} tx_pad vdd_pre vdd_drv 0 {dies.data_driver(env)}",
                  *function_sources()]
    return [
        "* DRIVER",
        *driver,
        "",
        "* CHANNEL AND PADS",
        elements["xdata_channel"],
        *(elements[name] for name in ("raggressor1_far", "raggressor3_far") if name in elements),
        *(f"Cpad_{net} {net} 0 150f" for net in ("tx_pad", "rx_pad", "aggressor1_near", "aggressor1_far",
                                                  "aggressor3_near", "aggressor3_far")),
        "",
        "* AGGRESSORS, 50 OHM SOURCES",
        *aggressors,
        "Raggressor1 aggressor1_source aggressor1_near 50",
        "Raggressor3 aggressor3_source aggressor3_near 50",
        "",
        "* RECEIVER FRONT END",
        "Vterm_en term_en 0 {route_term_en*vdd}",
        "Xterm rx_pad term_en vdd_fe 0 rx_termination",
        *held_pads(env),
        *reference_lines("ref_pads ref_pads", "vdd_fe", vdd),
        "",
        "* SLICERS AS THE PAD LOAD",
        # Held in reset (ck high), so the pad sees their input switches and gates but
        # no kickback, which does not scale with the data and would spoil the superposition
        "Vcal_en cal_en 0 0",
        *trim_sources("te", TRIM_MIDDLE, vdd),
        *slicer_load(env),
        "",
    ]


def slicer_load(env):
    if env.get("grouped"):
        # Both slicers see the same inputs and loads here, so one instance of two in parallel stands for them
        return [f"Xslc_pair rx_pad vref cal_en vdd_slc {trim_pins('te')} outp outn vdd_slc 0 {dies.SLICER_PAIR}",
                *(f"Cw_{net} {net} 0 {{0.3f*wire_scale}}" for net in ("outp", "outn"))]
    return [f"Xslc_even rx_pad vref cal_en vdd_slc {trim_pins('te')} outp_even outn_even vdd_slc 0 rx_slicer",
            f"Xslc_odd rx_pad vref cal_en vdd_slc {trim_pins('te')} outp_odd outn_odd vdd_slc 0 rx_slicer",
            *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("outp_even", "outn_even", "outp_odd", "outn_odd"))]


def data_deck(route, env, plan, waveform_file):
    params, elements = route_settings(route)
    vdd = env["vdd"]
    count = 2 * (int(plan.stop / PERIOD) + 2)
    bits = serial_pattern(plan, count)
    aggressors = ["Vaggressor1 aggressor1_source 0 0", "Vaggressor3 aggressor3_source 0 0"]

    deck = [f"* viepp block bench, data edges, {route.name} route"]
    deck += includes(env, ["tx_driver", dies.SLICER_PAIR, "channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += data_supplies()
    deck += [
        "",
        "* BENCH CLOCK AND STREAMS",
        *clock_sources(),
        *stream_sources(bits, env["vdd_tx"]),
        "Xdrv_even 0 vdd_bench even_src even INVx2_ASAP7_75t_SL",
        "Xdrv_odd 0 vdd_bench odd_src odd INVx2_ASAP7_75t_SL",
        "",
        "* FINAL MUXES",
        "Xbuf_ck8 ck8 k8 vdd_ser 0 tx_clock_buffer",
        "Xbuf_ck8b ck8b k8b vdd_ser 0 tx_clock_buffer",
        "Xmux_d even odd k8 k8b d vdd_ser 0 tx_mux2_half_rate",
        "Xmux_dp even odd k8b k8 dp vdd_ser 0 tx_mux2_half_rate",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("k8", "k8b", "d", "dp")),
        # The closed latches of the final muxes are dynamic nodes with no operating point.
        # At ss_hot they came out holding a 1, which reached the pad and left a slow tail,
        # so each storage node (which holds its own data bit) starts at the steady zero.
        ".ic " + " ".join(f"v(xmux_{mux}.{node})=0" for mux in ("d", "dp")
                          for node in ("d0_latch", "d1_master", "d1_slave")),
        "",
    ]
    deck += line_and_receiver(env, elements, vdd, aggressors)
    deck += control(env, f"tran 1p {plan.stop:.6e} 0 {MAX_STEP:.1e}", waveform_file, DATA_PROBES, LOOSE_TOLERANCES)
    return "\n".join(deck) + "\n"


SEGMENTS = 8
CROSSTALK_PROBES = ["v(rx_pad)"]


def held_segments(params, segment_cell="tx_driver_segment"):
    """Gate levels of each segment while the line holds a steady zero (d = dp = 0).

    Main pulls down, post pulls up (dp low), assist and off drive neither leg.
    """
    pull_up = {"01": False, "10": True, "11": False, "00": False}
    pull_down = {"01": True, "10": False, "11": False, "00": False}
    lines = []
    for segment in reversed(range(SEGMENTS)):
        function = f"{int(params[f'route_fn{2 * segment + 1}'])}{int(params[f'route_fn{2 * segment}'])}"
        if function not in pull_up:
            raise BenchError(f"segment {segment} has function bits {function}")
        pu = "gate_low" if pull_up[function] else "gate_high"
        pd = "gate_high" if pull_down[function] else "gate_low"
        lines.append(f"Xsegment{segment} {pu} {pd} tx_pad vdd_drv 0 {segment_cell}")
    return lines


def crosstalk_data_deck(route, env, plan, waveform_file):
    """Victim held at its steady zero while one aggressor bit passes on line 1, then one on line 3."""
    params, elements = route_settings(route)
    vdd = env["vdd"]
    aggressors = [aggressor_source("aggressor1", plan.aggressor_low, env["vdd_tx"]),
                  aggressor_source("aggressor3", plan.aggressor_high, env["vdd_tx"])]
    driver = [
        # Only the segments set the victim's source impedance while it is held, so kit
        # cells hold their gates in place of the idle predriver
        "Vgate_low gate_low_src 0 {vdd_tx}",
        "Vgate_high gate_high_src 0 0",
        "Xhold_low 0 vdd_bench gate_low_src gate_low INVx2_ASAP7_75t_SL",
        "Xhold_high 0 vdd_bench gate_high_src gate_high INVx2_ASAP7_75t_SL",
        *held_segments(params, env["segment"]),
    ]
    deck = [f"* viepp block bench, data-line crosstalk, {route.name} route"]
    deck += includes(env, [dies.SLICER_PAIR, "channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += data_supplies() + [""]
    deck += line_and_receiver(env, elements, vdd, aggressors, driver)
    deck += control(env, f"tran 1p {plan.aggressor_stop:.6e} 0 {MAX_STEP:.1e}", waveform_file, CROSSTALK_PROBES,
                    LOOSE_TOLERANCES)
    return "\n".join(deck) + "\n"


def crosstalk_figures(wave, plan, zero_v):
    time, pad = wave["time"], wave["v(rx_pad)"]
    held = mean_level(time, pad, 0.0, plan.aggressor_low)
    if abs(held - zero_v) > BASELINE_TOLERANCE:
        raise BenchError(f"the held victim sits at {held * 1e3:.2f} mV, its steady zero is {zero_v * 1e3:.2f} mV")
    pulses = []
    for start in (plan.aggressor_low, plan.aggressor_high):
        base = mean_level(time, pad, start - min(BASELINE_SPAN, plan.aggressor_low), start)
        pulses.append(window(time, pad, start, plan.aggressor_window) - base)
    return {"aggressor_low_v": pulses[0], "aggressor_high_v": pulses[1]}


LEVEL_PROBES = ["v(rx_pad)", "v(vref)"]


def steady_levels(route, env):
    """Steady zero and one at the pad, vref, and the static groups' power at steady one."""
    log = run_stepped_deck(env["folder"], f"blocks_levels_{route.name}",
                           lambda stepping: level_deck(route, env, stepping))
    values = print_values(log, LEVEL_PROBES)
    if any(len(column) != 2 for column in values.values()):
        raise BenchError(f"{log}: the two steady operating points were not printed")
    pad, vref = values["v(rx_pad)"], values["v(vref)"]
    return {"zero_v": pad[0], "one_v": pad[1], "reference_v": vref[0]}


def level_deck(route, env, source_stepping=True):
    """Steady zero and one at the slicer input, as operating points with d and dp held."""
    params, elements = route_settings(route)
    vdd = env["vdd"]
    aggressors = ["Vaggressor1 aggressor1_source 0 0", "Vaggressor3 aggressor3_source 0 0"]

    deck = [f"* viepp block bench, steady levels, {route.name} route"]
    deck += includes(env, ["tx_driver", dies.SLICER_PAIR, "channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += data_supplies()
    deck += [
        "",
        "* D AND DP HELD, THROUGH KIT CELLS",
        "Vdata_src data_src 0 0",
        "Xdrv_d 0 vdd_bench data_src d INVx2_ASAP7_75t_SL",
        "Xdrv_dp 0 vdd_bench data_src dp INVx2_ASAP7_75t_SL",
        "",
    ]
    deck += line_and_receiver(env, elements, vdd, aggressors)
    deck += [
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        # Solved with KLU, as the transient runs are. At ss_cold the default sparse solver
        # returned a steady one 8.4 mV high, with no current in ten sections of the line.
        "option klu",
        # Source stepping alone, because gmin stepping took ten times as long for the same levels.
        # KLU with source stepping failed the short route's split case with the far die slow
        # at ff and 105 C, where the default stepping solves it.
        *([f"option {SOURCE_STEPPING}"] if source_stepping else []),
        # d and dp are the inverse of data_src
        f"alter vdata_src dc={env['vdd_tx']:g}",
        "op",
        f"print {' '.join(LEVEL_PROBES)}",
        "alter vdata_src dc=0",
        "op",
        f"print {' '.join(LEVEL_PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


# SLICER

SLICER_FALL = 100e-12  # first falling edge of the slicer clock; the second one decides
SLICER_STOP = SLICER_FALL + PERIOD + UI - 2e-12  # just before the second reset
SLICER_EDGE = 10e-12
SLICER_PROBES = ["v(ck)", "v(in)", "v(vref)", "v(outp)", "v(outn)"]
PAD_SOURCE = 50.0  # ohm, the slicer input is the pad
# Plain Newton fails on the slicer's operating point, and gmin stepping then took more than
# half of the slicer runs. Source stepping alone lands within a few microvolts of it, but
# it failed at ss_hot with doubled wire loads, so a failed run is repeated with the default.
SLICER_OPERATING_POINT = f".option {SOURCE_STEPPING}"
STEPPING_FAILURES = ("timestep too small", "op failed")


def slicer_clock(vdd):
    # inverted, because the clock passes one INVx2 kit cell; the slicer evaluates while ck is low
    rise = SLICER_FALL - SLICER_EDGE / 2
    return (f"Vck_src ck_src 0 pulse(0 {vdd:g} {rise:.4e} {SLICER_EDGE:.4e} {SLICER_EDGE:.4e}"
            f" {UI - SLICER_EDGE:.4e} {PERIOD:.4e})")


def slicer_deck(route, env, code, input_source, analysis, waveform_file=None, trim_sweep=False,
                source_stepping=True):
    params, _ = route_settings(route)
    vdd = env["vdd"]
    deck = [f"* viepp block bench, slicer, {route.name} route"]
    deck += includes(env, [])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += [
        "Vslc vdd_slc 0 {vdd}",
        "Vfe vdd_fe 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "",
        "* REFERENCE",
        *held_pads(env),
        *reference_lines("ref_pads ref_pads", "vdd_fe", vdd),
        "",
        "* INPUT, THE PAD THROUGH 50 OHM",
        input_source,
        f"Rsrc in_src in {PAD_SOURCE:g}",
        "Cpad in 0 150f",
        "",
        "* CLOCK",
        slicer_clock(vdd),
        "Xdrv_ck 0 vdd_bench ck_src ck INVx2_ASAP7_75t_SL",
        "",
        "* SLICER AND ITS LATCH",
        "Vcal_en cal_en 0 0",
        *trim_sources("trim", code, vdd),
        f"Xslc in vref cal_en ck {trim_pins('trim')} outp outn vdd_slc 0 rx_slicer",
        "Xlat outp outn q vdd_slc 0 rx_sr_latch",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("outp", "outn", "q")),
        "",
        SLICER_OPERATING_POINT if source_stepping else "",
    ]
    if trim_sweep:
        lines = [".control", "set num_threads=1", f"pre_osdi {env['osdi']}"]
        for trim in range(TRIM_CODES):
            lines += [f"alter vtrim{bit} dc={vdd if (trim >> bit) & 1 else 0:g}" for bit in reversed(range(5))]
            lines += ["op", "print v(xslc.trim_out) v(vref)"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(deck + lines) + "\n"
    deck += control(env, analysis, waveform_file, SLICER_PROBES)
    return "\n".join(deck) + "\n"


def print_values(log, names):
    """Values of `print` lines in an ngspice log, in order, for each name."""
    text = Path(log).read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        try:
            values[name] = [float(value) for value in found]
        except ValueError:
            raise BenchError(f"{log}: {name} is not a number") from None
    return values


def run_stepped_deck(folder, name, build):
    """ngspice on build(True), or on build(False) with default gmin stepping where source stepping failed."""
    try:
        return run_ngspice(folder, name, build(True))
    except BenchError as error:
        if not any(failure in str(error).lower() for failure in STEPPING_FAILURES):
            raise
    return run_ngspice(folder, name, build(False))


def trim_levels(route, env):
    """Reference gate node and vref at every trim code, from operating points."""
    log = run_stepped_deck(env["folder"], f"blocks_trim_{route.name}",
                          lambda stepping: slicer_deck(route, env, TRIM_MIDDLE, "Vin in_src 0 {route_vref*vdd}",
                                                       None, trim_sweep=True, source_stepping=stepping))
    values = print_values(log, ["v(xslc.trim_out)", "v(vref)"])
    gate, vref = values["v(xslc.trim_out)"], values["v(vref)"]
    if len(gate) != TRIM_CODES or len(vref) != TRIM_CODES:
        raise BenchError(f"{log}: {len(gate)} trim operating points, {TRIM_CODES} expected")
    return np.array(gate), np.array(vref)


def decision(wave, vdd):
    """1 or 0 from the slicer outputs at the end of the second evaluation."""
    outp, outn = wave["v(outp)"][-1], wave["v(outn)"][-1]
    # Next to the boundary the outputs are still resolving, so their sign is taken
    if max(outp, outn) < 0.2 * vdd or outp == outn:
        raise BenchError(f"the slicer did not evaluate (outp {outp:.3f} V, outn {outn:.3f} V)")
    return 1 if outp > outn else 0


def slicer_run(route, env, name, input_source, code=TRIM_MIDDLE):
    waveform = f"{name}.txt"
    (env["folder"] / waveform).unlink(missing_ok=True)
    run_stepped_deck(env["folder"], name,
                    lambda stepping: slicer_deck(route, env, code, input_source, f"tran 0.2p {SLICER_STOP:.4e} 0 1p",
                                                 waveform, source_stepping=stepping))
    return load(env["folder"] / waveform, SLICER_PROBES, stop_time=SLICER_STOP)


def second_fall(wave, vdd):
    falls = crossings(wave["time"], wave["v(ck)"], vdd / 2, rising=False)
    if len(falls) != 2:
        raise BenchError(f"the slicer clock has {len(falls)} falling edges, 2 expected")
    return falls[1]


def bisect(decide, low, high, steps):
    """Boundary between decide(low) == 0 and decide(high) == 1.

    An end is run only if every step went the same way, because a step on each side
    already brackets the boundary.
    """
    ends = (low, high)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    if (low == ends[0] and decide(low) != 0) or (high == ends[1] and decide(high) != 1):
        raise BenchError(f"no decision boundary between {ends[0]:.4g} and {ends[1]:.4g}")
    return 0.5 * (low + high)


OFFSET_SPAN = 0.03  # V each way, searched for the intrinsic offset
OFFSET_STEPS = 10
APERTURE_STEP_V = 0.02  # each way about the threshold
APERTURE_SPAN = 40e-12  # searched each way about the clock edge
APERTURE_STEPS = 10
INPUT_EDGE = 5e-12
DECISION_INPUT = 5e-3


def slicer_offset(route, env, reference, name, around=0.0, span=OFFSET_SPAN, steps=OFFSET_STEPS):
    """Intrinsic offset at the middle code against reference, and the deciding clock fall of the last run."""
    clocks = []

    def decide_level(offset):
        wave = slicer_run(route, env, name, f"Vin in_src 0 {reference + offset:.9g}")
        clocks.append(second_fall(wave, env["vdd"]))
        return decision(wave, env["vdd"])

    offset = bisect(decide_level, around - span, around + span, steps)
    return offset, clocks[-1]


def slicer_aperture(route, env, threshold, clock, name, around=0.0, span=APERTURE_SPAN, steps=APERTURE_STEPS):
    """Time of a rising input step, at the slicer pin, that decides exactly at the threshold, after the clock fall."""
    vdd = env["vdd"]
    low, high = threshold - APERTURE_STEP_V, threshold + APERTURE_STEP_V

    def step_source(start):
        return (f"Vin in_src 0 pwl(0 {low:.9g} {start:.6e} {low:.9g}"
                f" {start + INPUT_EDGE:.6e} {high:.9g})")

    def decide_time(delay):
        return 1 - decision(slicer_run(route, env, name, step_source(clock + delay)), vdd)

    delay = bisect(decide_time, around - span, around + span, steps)
    wave = slicer_run(route, env, name, step_source(clock + delay))
    arrival = first_after(crossings(wave["time"], wave["v(in)"], threshold, rising=True), clock + delay,
                          "input step at the threshold")
    return arrival - second_fall(wave, vdd), delay


def characterise_slicer(route, env):
    vdd = env["vdd"]
    gate, vref = trim_levels(route, env)
    name = f"blocks_slicer_{route.name}"
    offset, clock = slicer_offset(route, env, vref[TRIM_MIDDLE], name)
    threshold = vref[TRIM_MIDDLE] + offset
    trim_offset = offset + (gate - gate[TRIM_MIDDLE])
    aperture, delay = slicer_aperture(route, env, threshold, clock, name)

    # Decision time for 5 mV either side of the threshold
    times = []
    for sign in (1, -1):
        wave = slicer_run(route, env, name, f"Vin in_src 0 {threshold + sign * DECISION_INPUT:.9g}")
        fall = second_fall(wave, vdd)
        winner = wave["v(outp)" if sign > 0 else "v(outn)"]
        if decision(wave, vdd) != (1 if sign > 0 else 0):
            raise BenchError(f"the slicer decided against a {sign * DECISION_INPUT * 1e3:+.0f} mV input")
        edges = crossings(wave["time"], winner, vdd / 2, rising=True)
        edges = edges[edges > fall]
        if not len(edges):
            raise BenchError("the winning slicer output never reaches vdd/2")
        times.append(edges[0] - fall)
    return {"trim_offset_v": trim_offset, "aperture_s": aperture, "decision_time_s": max(times),
            "slicer_offset_v": offset, "aperture_delay_s": delay}


# CLOCK PATH

CLOCK_GROUPS = ["ck_ser", "ck_pre", "ck_drv", "ck_crx", "ck_cbuf", "rx_dsk", "rx_slc", "rx_dmx"]
CLOCK_PROBES = (["v(ck8)", "v(tx_ckp)", "v(tx_ckn)", "v(rx_ckp)", "v(rx_ckn)", "v(ck)", "v(ckb)", "v(ckd)", "v(ckbd)"]
                + [f"i(v{group})" for group in CLOCK_GROUPS])
CLOCK_FUNCTIONS = [1 - bit % 2 for bit in reversed(range(16))]  # every segment main (01), cfn15 first
SUPPLY_RAMP = 100e-12
# The deskewed edges of ck8 edge 7 came within 0.07 ps of edge 9's at tt and ss_cold. The
# odd line's delay alternates by up to 0.35 ps between ck4 phases, so the edge keeps its parity.
MEASURED_EDGE = 7  # ck8 rising edge whose sampling instants are taken
# The clock pads' average still rose by 0.8 mV from edge 7 to edge 9 at ss_cold, so it and
# the clock power are read over the periods from edge 9
AVERAGE_EDGE = 9
CLOCK_PATH_BOUND = 250e-12  # launch to the deskew input, 170 ps at ss_cold
DESKEW_BOUND = 300e-12  # the line at the anchor code, 280 ps at ss_hot with doubled wire loads
POWER_PERIODS = 2
RECEIVER_NODES = ("xrx_clock.xreceiver.ap", "xrx_clock.xreceiver.an")


# The other sixteen bits' clk_deskew inputs on one phase, grouped on two spine taps as in
# the lane bench, which reaches the taps inside rx_clock by their flattened names
DUMMY_TAPS = (8, 9)
DUMMIES_PER_TAP = 8


def dummy_deskew_inputs(phase, instance="xrx_clock"):
    lines = []
    for tap in DUMMY_TAPS:
        node = f"{instance}.{phase}_tap{tap}"
        name = f"{phase}{tap}"
        lines += [f"Nload_{name}_p load_{name} {node} vdd_bench_rx vdd_bench_rx pmos_lvt l=20n nfin=1 m={DUMMIES_PER_TAP}",
                  f"Nload_{name}_n load_{name} {node} 0 0 nmos_lvt l=20n nfin=1 m={DUMMIES_PER_TAP}",
                  f"Cload_{name} load_{name} 0 {0.5 * DUMMIES_PER_TAP:g}f"]
    return lines


def code_sources(code, vdd, prefix="code"):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in reversed(range(DESKEW_BITS))]


def code_pins(prefix="code"):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(DESKEW_BITS)))


def clock_stop():
    launch = CLOCK_DELAY + MEASURED_EDGE * PERIOD
    average = CLOCK_DELAY + (AVERAGE_EDGE + POWER_PERIODS) * PERIOD + EDGE_MARGIN
    return max(launch + UI + CLOCK_PATH_BOUND + DESKEW_BOUND, average)


def clock_deck(route, env, code, waveform_file, stop, receiver_ic):
    transmit = {"ck_ser", "ck_pre", "ck_drv"}
    params, elements = route_settings(route)
    vdd = env["vdd"]
    deck = [f"* viepp block bench, forwarded clock to the slicers, {route.name} route"]
    deck += includes(env, ["tx_driver", "tx_clock", "rx_clock", "channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += [
        "* SUPPLIES, ONE A BLOCK GROUP, RAMPED AS IN THE LANE",
        *(f"V{group} vdd_{group} 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{{'vdd_tx' if group in transmit else 'vdd'}}})"
          for group in CLOCK_GROUPS),
        f"Vbench vdd_bench 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd_tx}})",
        f"Vbench_rx vdd_bench_rx 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        "",
        "* BENCH CLOCK",
        *clock_sources(),
        "",
        "* TRANSMITTER",
        *(f"Vcfn{bit} cfn{bit} 0 {level * env['vdd_tx']:g}" for bit, level in zip(reversed(range(16)), CLOCK_FUNCTIONS)),
        f"Xtx_clock ck8 ck8b {function_pins('cfn')} tx_ckp tx_ckn vdd_ck_ser vdd_ck_pre vdd_ck_drv 0 tx_clock",
        "",
        "* CHANNEL AND PADS",
        elements["xclock_channel"],
        *(elements[name] for name in ("rclock_aggressor_far",) if name in elements),
        *(f"Cpad_{net} {net} 0 150f" for net in ("tx_ckp", "tx_ckn", "rx_ckp", "rx_ckn",
                                                  "clock_aggressor_near", "clock_aggressor_far")),
        "Rclock_aggressor 0 clock_aggressor_near 50",
        "",
        "* RECEIVER AND DISTRIBUTION",
        "Vterm_en term_en 0 {route_term_en*vdd}",
        "Xterm_ckp rx_ckp term_en vdd_ck_crx 0 rx_termination",
        "Xterm_ckn rx_ckn term_en vdd_ck_crx 0 rx_termination",
        "Xrx_clock rx_ckp rx_ckn ck ckb vdd_ck_crx vdd_ck_cbuf 0 rx_clock",
        "",
        "* SIXTEEN DUMMY REFERENCE FILTERS",
        *lumped_filters(BITS - 1),
        "",
        "* SIXTEEN DUMMY BITS ON EACH PHASE",
        *dummy_deskew_inputs("ck"),
        *dummy_deskew_inputs("ckb"),
        "",
        "* DESKEW, SLICERS, LATCHES AND THE FIRST DIVIDER, AS IN RX_BIT",
        *code_sources(code, vdd),
        f"Xdsk_ck ck {code_pins()} ckd vdd_rx_dsk 0 clk_deskew",
        f"Xdsk_ckb ckb {code_pins()} ckbd vdd_rx_dsk 0 clk_deskew",
        *reference_lines("rx_ckp rx_ckn", "vdd_bench_rx", vdd),
        f"Vin in_src 0 {env['clock_midpoint']:.6g}",
        f"Rin in_src in {PAD_SOURCE:g}",
        "Cpad_in in 0 150f",
        "Vcal_en cal_en 0 0",
        *trim_sources("te", TRIM_MIDDLE, vdd),
        f"Xslc_even in vref cal_en ckbd {trim_pins('te')} outp_even outn_even vdd_rx_slc 0 rx_slicer",
        f"Xslc_odd in vref cal_en ckd {trim_pins('te')} outp_odd outn_odd vdd_rx_slc 0 rx_slicer",
        "Xlat_even outp_even outn_even q_even vdd_rx_slc 0 rx_sr_latch",
        "Xlat_odd outp_odd outn_odd q_odd vdd_rx_slc 0 rx_sr_latch",
        "Vrst rst 0 0",
        "Xret rst ckd ckdb rst_div vdd_rx_dmx 0 rx_reset_retime",
        "Xdiv4 ckd ckdb rst_div ck4 ck4b vdd_rx_dmx 0 rx_divider2",
        "Xbal ckbd vdd_rx_dmx 0 rx_clock_balance",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("ckd", "ckbd", "ckdb", "rst_div", "outp_even", "outn_even",
                                                               "outp_odd", "outn_odd", "q_even", "q_odd", "ck4", "ck4b")),
        "",
    ]
    # The run starts from zero, as the lane does, because the clock path has no operating
    # point: with the clock stopped the self-biased receiver sits at its trip point and
    # every stage behind it with it. Slow bias nodes start at their operating values.
    start = env["clock_midpoint"]
    deck += [
        f".ic v(vref)={start:.6g} v(others_vref)={start:.6g}",
        f".ic v(xslc_even.trim_out)={start:.6g} v(xslc_odd.trim_out)={start:.6g}",
        f".ic v(in)={start:.6g}",
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in receiver_ic.items()),
        "",
    ]
    deck += control(env, f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic", waveform_file, CLOCK_PROBES, LOOSE_TOLERANCES)
    return "\n".join(deck) + "\n"


def clock_run(route, env, start_values, name):
    """The clock deck at the anchor code, run and loaded."""
    stop = clock_stop()
    waveform = env["folder"] / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    run_ngspice(env["folder"], name, clock_deck(route, env, ANCHOR_CODE, waveform.name, stop, start_values))
    return load(waveform, CLOCK_PROBES, stop_time=stop)


def receiver_start(route, env):
    """Start values of the receiver's input nodes, from the clock pads' static levels and the receiver's trip points."""
    params, elements = route_settings(route)
    vdd = env["vdd"]
    deck = [f"* viepp block bench, forwarded clock levels, {route.name} route"]
    deck += includes(env, ["tx_driver", "channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += [
        "Vsupply vdd 0 {vdd}",
        "Vsupply_tx vdd_tx 0 {vdd_tx}",
        # The replica muxes hold their output on a dynamic node, which has no operating
        # point, so the two drivers take static inputs through kit cells here
        "Vlow low_src 0 {vdd_tx}",
        "Vhigh high_src 0 0",
        "Xdrv_low 0 vdd_tx low_src clock_p INVx2_ASAP7_75t_SL",
        "Xdrv_high 0 vdd_tx high_src clock_n INVx2_ASAP7_75t_SL",
        *(f"Vcfn{bit} cfn{bit} 0 {level * env['vdd_tx']:g}" for bit, level in zip(reversed(range(16)), CLOCK_FUNCTIONS)),
        f"Xdriver_p clock_p 0 {function_pins('cfn')} tx_ckp vdd_tx vdd_tx 0 {dies.clock_driver(env)}",
        f"Xdriver_n clock_n 0 {function_pins('cfn')} tx_ckn vdd_tx vdd_tx 0 {dies.clock_driver(env)}",
        elements["xclock_channel"],
        *(elements[name] for name in ("rclock_aggressor_far",) if name in elements),
        *(f"Cpad_{net} {net} 0 150f" for net in ("tx_ckp", "tx_ckn", "rx_ckp", "rx_ckn",
                                                  "clock_aggressor_near", "clock_aggressor_far")),
        "Rclock_aggressor 0 clock_aggressor_near 50",
        "Vterm_en term_en 0 {route_term_en*vdd}",
        "Xterm_ckp rx_ckp term_en vdd 0 rx_termination",
        "Xterm_ckn rx_ckn term_en vdd 0 rx_termination",
        "Xreceiver rx_ckp rx_ckn ckr ckbr vdd 0 clk_receiver",
        "Cw_ckr ckr 0 {0.15f*wire_scale}",
        "Cw_ckbr ckbr 0 {0.15f*wire_scale}",
        *lumped_filters(BITS),
        ".control", "set num_threads=1", f"pre_osdi {env['osdi']}", f"option {SOURCE_STEPPING}", "op",
        "print v(rx_ckp) v(rx_ckn) v(xreceiver.ap) v(xreceiver.an)",
        "quit", ".endc", ".end",
    ]
    log = run_ngspice(env["folder"], f"blocks_clock_levels_{route.name}", "\n".join(deck) + "\n")
    names = ["v(rx_ckp)", "v(rx_ckn)", "v(xreceiver.ap)", "v(xreceiver.an)"]
    values = print_values(log, names)
    if any(len(values[name]) != 1 for name in names):
        raise BenchError(f"{log}: the clock levels were not printed")
    low, high, trip_p, trip_n = (values[name][0] for name in names)
    if high - low < 0.05 * vdd:
        raise BenchError(f"the clock pads sit at {low:.3f} and {high:.3f} V with the clock stopped")
    # The pads start at zero, so each coupling capacitor starts at the charge it holds
    # with the clock running, the pads' mean less the trip point
    mean = 0.5 * (high + low)
    return {RECEIVER_NODES[0]: trip_p - mean, RECEIVER_NODES[1]: trip_n - mean}, mean


# DESKEW LINE AGAINST CODE

DESKEW_STRIDE = 4  # codes measured: every fourth, both ends and the group above the anchor
DESKEW_LEAD = 20e-12  # slot start to the first falling input edge through the kit cells
# The code changes this long before the first replayed falling edge. That edge only
# conditions the line, but with 10 ps, where the code's own ramp ends as the edge enters,
# the long route's fast-far split case stopped on "timestep too small" at 10.13 ns.
TAP_CODE_LEAD = 25e-12
DESKEW_MARGIN = 15e-12
# A load switched off at a code change keeps its node at ground, and the first edge
# through it comes out up to 14 ps late. With kit-cell edges the second edge is within
# 0.3 ps of the fourth, so each slot sends one conditioning pulse and measures the second.
DESKEW_PULSES = 2
# On the replayed spine tap the line also drifts while its input is held between slots. At
# ss_hot the second edge of codes 64 and up came out 0.2 to 1.4 ps after the third, at tt at
# most 0.29 ps after it. Two pulses where the ends run's last two edges agreed within 0.3 ps
# moved the tt table by 0.25 ps and the lane's trained reference from trim 19 to 17, so every
# slot sends three.
TAP_PULSES = 3
DESKEW_PROBE_SLOT = 800e-12  # slots of the first run, which finds the longest delay
DESKEW_PROBES = ["v(line_in)", "v(cko)", "i(vrx_dsk)"]
TAP_POINTS = 250  # samples of the recorded tap period, 0.5 ps apart
# Every corner of the replayed source is a breakpoint that cuts the time step, so the
# period keeps only the samples that a straight line between them would miss by this much
TAP_TOLERANCE = 10e-3


def measured_codes(extra=()):
    codes = set(range(0, DESKEW_CODES, DESKEW_STRIDE)) | {DESKEW_CODES - 1} | set(extra)
    return sorted(codes)


def tap_period(wave, node, vdd, after):
    """One period of a spine tap from the clock run, from the middle of a high phase.

    Returns the times from 0 to PERIOD, the levels, and the time of the falling
    vdd/2 crossing within the period.
    """
    time, volts = wave["time"], wave[node]
    rise = first_after(crossings(time, volts, vdd / 2, rising=True), after, f"rising {node}")
    fall = first_after(crossings(time, volts, vdd / 2, rising=False), rise, f"falling {node}")
    start = 0.5 * (rise + fall)
    if start + PERIOD > time[-1]:
        raise BenchError(f"{node} has no whole period after {after * 1e12:.1f} ps")
    times = np.linspace(0.0, PERIOD, TAP_POINTS + 1)
    levels = np.interp(start + times, time, volts)
    # the two ends differ by the tap's last drift, which the replay would turn into a step
    levels[0] = levels[-1] = 0.5 * (levels[0] + levels[-1])
    if levels[0] < vdd / 2 or np.min(levels) > vdd / 2:
        raise BenchError(f"{node} does not swing through vdd/2 within its period")
    kept = corners(times, levels, TAP_TOLERANCE)
    times, levels = times[kept], levels[kept]
    offset = first_after(crossings(times, levels, vdd / 2, rising=False), 0.0, f"falling {node} in its period")
    return times, levels, offset


def corners(times, levels, tolerance):
    """Indices of the samples that keep a piecewise-linear copy within tolerance of levels."""
    kept = [0]
    while kept[-1] < len(times) - 1:
        first = kept[-1]
        last = first + 1
        while last + 1 < len(times):
            span = slice(first, last + 2)
            line = np.interp(times[span], [times[first], times[last + 1]], [levels[first], levels[last + 1]])
            if np.max(np.abs(line - levels[span])) > tolerance:
                break
            last += 1
        kept.append(last)
    return np.array(kept)


def replay_start(offset):
    """Slot start to the start of its first replayed period, for a period that falls at offset.

    Negative where the period would fall later than TAP_CODE_LEAD into the slot; the part
    of the first period before the slot start is then left out.
    """
    return TAP_CODE_LEAD - offset


def tap_source(tap, starts, pulses):
    """Bench source at the line input: each slot replays the tap period pulses times and holds its level between."""
    times, levels, offset = tap
    points = [(0.0, levels[0])]
    for start in starts[:-1]:
        if len(points) > 1 and start <= points[-1][0]:
            raise BenchError("deskew slot shorter than its replayed clock periods")
        begin = start + replay_start(offset)
        held = max(begin, start)
        if held > points[-1][0]:
            points.append((held, levels[0]))
        for pulse in range(pulses):
            period = begin + pulse * PERIOD
            points += [(period + time, level) for time, level in zip(times[1:], levels[1:])
                       if period + time > points[-1][0]]
    pairs = [f"{time:.6e} {level:.5f}" for time, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return ["Vline line_in 0 pwl(" + rows[0], *(f"+ {row}" for row in rows[1:]), "+ )"]


# SLICER CLOCK PIN
# The trim DAC and the input switches of the slicer hold the input pair's gates at fixed
# levels, and evaluating their 64 devices took 40% of the sweep at ss_hot. The sweep's slicer
# keeps only the devices reached from its clock pin through drain or source, and holds the
# gates that those devices leave at their operating point. Delays moved by 0.04 ps.
SLICER_CELL = "rx_slicer"
SLICER_CLOCK_PIN = 3  # ck, in the cell's pin order
CLOCK_PIN_CELL = "rx_slicer_clock_pin"
RAILS = ("vdd", "vss", "0")


def cell_lines(netlist_text, cell):
    """Lines of a subcircuit with continuations joined and comments dropped, .subckt and .ends included."""
    return dies.joined_lines(dies.subcircuit_text(netlist_text, cell))


def clock_pin_devices(lines):
    """Elements reached from the clock pin through channels, resistors and capacitors, and the gates they leave."""
    ports = lines[0].split()[2:]
    elements = lines[1:-1]
    reached = {ports[SLICER_CLOCK_PIN]}
    kept = set()
    grown = True
    while grown:
        grown = False
        for index, line in enumerate(elements):
            fields = line.split()
            kind = fields[0][0].upper()
            if kind == "N":
                terminals, passing = fields[1:4], (fields[1], fields[3])
            elif kind in "RC":
                terminals = passing = fields[1:3]
            else:
                nodes = [field for field in fields[1:-1] if "=" not in field] if kind == "X" else fields[1:3]
                if set(nodes) & reached:
                    raise BenchError(f"{SLICER_CELL}: the clock pin reaches {fields[0]}, which is not a device,"
                                     " resistor or capacitor")
                continue
            if index in kept or not set(terminals) & reached:
                continue
            kept.add(index)
            grown = True
            reached |= {node for node in passing if node.lower() not in RAILS}
    held = sorted({elements[index].split()[2] for index in kept if elements[index][0].upper() == "N"}
                  - reached - set(ports) - set(RAILS))
    return ports, [elements[index] for index in sorted(kept)], held


def clock_pin_cell(env, name):
    """The slicer cut to what loads its clock pin, its other gates held at the line deck's operating point."""
    vdd = env["vdd"]
    lines = cell_lines(Path(env["netlist"]).read_text(errors="replace"), SLICER_CELL)
    ports, kept, held = clock_pin_devices(lines)
    if not held:
        raise BenchError(f"{SLICER_CELL}: no gate to hold off the clock pin's devices")

    # OPERATING POINT OF THE WHOLE SLICER
    def deck(source_stepping):
        return "\n".join([
            "* viepp block bench, slicer gates held in the deskew sweep",
            *includes(env, []),
            "Vslc vdd_slc 0 {vdd}",
            "Vck ck 0 {vdd}",
            "Vref ref 0 {0.5*vdd}",
            "Vcal_en cal_en 0 0",
            *trim_sources("trim", TRIM_MIDDLE, vdd),
            f"Xslc ref ref cal_en ck {trim_pins('trim')} outp outn vdd_slc 0 {SLICER_CELL}",
            "Xlat outp outn q vdd_slc 0 rx_sr_latch",
            SLICER_OPERATING_POINT if source_stepping else "",
            ".control", "set num_threads=1", f"pre_osdi {env['osdi']}", "op",
            *(f"print v(xslc.{node})" for node in held),
            "quit", ".endc", ".end", "",
        ])
    log = run_stepped_deck(env["folder"], name, deck)
    names = [f"v(xslc.{node})" for node in held]
    values = print_values(log, names)
    if any(len(values[node]) != 1 for node in names):
        raise BenchError(f"{log}: the held slicer gates were not printed once each")

    return [
        f".subckt {CLOCK_PIN_CELL} {' '.join(ports)}",
        *kept,
        *(f"Vhold_{node} {node} {ports[-1]} {values[f'v(xslc.{node})'][0]:.6f}" for node in held),
        f".ends {CLOCK_PIN_CELL}",
    ]


def deskew_deck(env, codes, slots, waveform_file, pulses=DESKEW_PULSES, tap=None, slicer=None):
    """One clk_deskew loaded by a slicer clock pin, one clock pulse per code slot.

    Without a tap the clock passes two kit cells. With one, a bench source replays
    the spine tap's recorded period (tap_period) at the line input. slicer, from
    clock_pin_cell, stands in for the whole slicer.
    """
    vdd = env["vdd"]
    starts = np.concatenate(([0.0], np.cumsum(slots)))
    stop = starts[-1]

    # code bits change at each slot start, the clock pulse follows once they settle
    code_lines = []
    for bit in reversed(range(DESKEW_BITS)):
        levels = [(code >> bit) & 1 for code in codes]
        code_lines.append(pwl(f"code{bit}", f"code{bit}", list(starts[:-1]), levels, EDGE, vdd))
    if tap is None:
        points = [(0.0, vdd)]
        for start in starts[:-1]:
            for pulse in range(pulses):
                fall = start + DESKEW_LEAD + pulse * PERIOD
                points += [(fall, vdd), (fall + EDGE, 0.0), (fall + UI, 0.0), (fall + UI + EDGE, vdd)]
        source = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        clock = [
            "* CLOCK PULSES THROUGH TWO KIT CELLS",
            f"Vclock clock_src 0 pwl({source})",
            "Xdrv1 0 vdd_bench clock_src clock_b INVx2_ASAP7_75t_SL",
            "Xdrv2 0 vdd_bench clock_b line_in INVx2_ASAP7_75t_SL",
        ]
    else:
        clock = ["* SPINE TAP PERIODS, REPLAYED", *tap_source(tap, starts, pulses)]

    deck = ["* viepp block bench, clk_deskew delay against code"]
    deck += includes(env, [])
    deck += [
        "Vrx_dsk vdd_dsk 0 {vdd}",
        "Vrx_slc vdd_slc 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "",
        *clock,
        "",
        "* CODE",
        *code_lines,
        "",
        "* LINE AND THE SLICER IT CLOCKS",
        f"Xline line_in {code_pins()} cko vdd_dsk 0 clk_deskew",
        "Vref ref 0 {0.5*vdd}",
        "Vcal_en cal_en 0 0",
        *trim_sources("trim", TRIM_MIDDLE, vdd),
        *(slicer or []),
        f"Xslc ref ref cal_en cko {trim_pins('trim')} outp outn vdd_slc 0 {CLOCK_PIN_CELL if slicer else SLICER_CELL}",
        "Xlat outp outn q vdd_slc 0 rx_sr_latch",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("cko", "outp", "outn", "q")),
        "",
    ]
    deck += control(env, f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}", waveform_file, DESKEW_PROBES)
    return "\n".join(deck) + "\n", starts


def slot_delays(wave, starts, vdd, pulses=DESKEW_PULSES, codes=None):
    """Falling-edge delay of the line in each slot; the edge must leave within its slot."""
    time = wave["time"]
    inputs = crossings(time, wave["v(line_in)"], vdd / 2, rising=False)
    outputs = crossings(time, wave["v(cko)"], vdd / 2, rising=False)
    delays = []
    for index, (start, end) in enumerate(zip(starts[:-1], starts[1:])):
        slot = f"deskew slot {index}" if codes is None else f"deskew code {codes[index]}"
        entering = inputs[(inputs > start) & (inputs < end)]
        if len(entering) != pulses:
            raise BenchError(f"{slot}: {len(entering)} falling edges at the line input")
        leaving = outputs[(outputs > entering[0]) & (outputs < end)]
        if len(leaving) != pulses:
            raise BenchError(f"{slot}: {len(leaving)} of {pulses} falling edges leave the line"
                             " within the slot")
        delays.append(leaving[-1] - entering[-1])
    return np.array(delays)


def deskew_table(codes, delays):
    """Delay at all 128 codes from the measured ones.

    The multiples of DESKEW_STRIDE and both ends must rise with the code. Between them the
    line's low bits do not step evenly (about 0.8, 2.9, 0.8 and 0 ps at ss_hot), so where
    the group above the anchor code is measured whole, every group takes its steps from
    its own base. Without that group the table is a straight line between measured codes.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if len(codes) != len(delays) or len(codes) < 2:
        raise BenchError("the deskew table needs a delay for each measured code")
    if codes[0] != 0 or codes[-1] != DESKEW_CODES - 1 or np.any(np.diff(codes) <= 0):
        raise BenchError("the measured deskew codes must rise from 0 to 127")
    if not np.all(np.isfinite(delays)):
        raise BenchError("the deskew table holds a non-finite delay")
    coarse = (codes % DESKEW_STRIDE == 0) | (codes == DESKEW_CODES - 1)
    steps = np.diff(delays[coarse])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        low, high = codes[coarse][bad], codes[coarse][bad + 1]
        raise BenchError(f"deskew delay is not monotonic: {delays[coarse][bad] * 1e12:.2f} ps at code {low},"
                         f" {delays[coarse][bad + 1] * 1e12:.2f} ps at code {high}")
    table = np.interp(np.arange(DESKEW_CODES), codes, delays)
    measured = dict(zip(codes.tolist(), delays))
    group = [ANCHOR_CODE + low for low in range(DESKEW_STRIDE)]
    if all(code in measured for code in group):
        for code in range(DESKEW_CODES):
            low = code % DESKEW_STRIDE
            if code not in measured and code - low in measured:
                table[code] = measured[code - low] + measured[ANCHOR_CODE + low] - measured[ANCHOR_CODE]
    return table


def characterise_deskew(env, extra_codes=(), tap=None, name="blocks_deskew"):
    """Line delay against code: both ends first, then the codes between in slots cut to fit."""
    vdd = env["vdd"]
    folder = env["folder"]
    slicer = clock_pin_cell(env, f"{name}_slicer")
    if tap is None:
        first_fall, replayed, pulses = DESKEW_LEAD, DESKEW_LEAD, DESKEW_PULSES
    else:
        replayed = replay_start(tap[2])
        first_fall, pulses = replayed + tap[2], TAP_PULSES

    # ENDS
    ends = [0, DESKEW_CODES - 1]
    deck, starts = deskew_deck(env, ends, [DESKEW_PROBE_SLOT] * 2, f"{name}_ends.txt", pulses, tap, slicer)
    run_ngspice(folder, f"{name}_ends", deck)
    wave = load(folder / f"{name}_ends.txt", DESKEW_PROBES, stop_time=starts[-1])
    shortest, longest = slot_delays(wave, starts, vdd, pulses, ends)

    # SWEEP
    # Both ends come first in their run, as they would in the sweep, and neither
    # switches a load off, so their delays are kept and the sweep holds the rest
    codes = measured_codes(extra_codes)
    inner = codes[1:-1]
    lead = first_fall + (pulses - 1) * PERIOD
    # slots whole picoseconds long, so that no corner of the sources falls a hair from another
    slots = [np.ceil(max(lead + shortest + (longest - shortest) * code / (DESKEW_CODES - 1) + DESKEW_MARGIN,
                         replayed + pulses * PERIOD + DESKEW_MARGIN) / 1e-12) * 1e-12 for code in inner]
    deck, starts = deskew_deck(env, inner, slots, f"{name}_sweep.txt", pulses, tap, slicer)
    run_ngspice(folder, f"{name}_sweep", deck)
    wave = load(folder / f"{name}_sweep.txt", DESKEW_PROBES, stop_time=starts[-1])
    delays = np.concatenate(([shortest], slot_delays(wave, starts, vdd, pulses, inner), [longest]))
    return codes, delays, deskew_table(codes, delays)


# CLOCK PATH MEASUREMENTS

def first_after(edges, time, what):
    later = edges[edges > time]
    if not len(later):
        raise BenchError(f"no {what} after {time * 1e12:.1f} ps")
    return later[0]


def nearest(edges, time, what):
    if not len(edges):
        raise BenchError(f"no {what}")
    index = int(np.argmin(np.abs(edges - time)))
    if abs(edges[index] - time) > PERIOD / 4:
        raise BenchError(f"no {what} within a quarter period of {time * 1e12:.1f} ps")
    return edges[index]


def launch_edge(time, ck8, vdd, edge):
    """vdd/2 crossing of ck8 rising edge number `edge` of the bench clock."""
    nominal = CLOCK_DELAY + edge * PERIOD
    rises = crossings(time, ck8, vdd / 2, rising=True)
    rises = rises[(rises > nominal - PERIOD / 4) & (rises < nominal + PERIOD / 4)]
    if len(rises) != 1:
        raise BenchError(f"ck8 rising edge {edge} not found near {nominal * 1e12:.1f} ps")
    return rises[0]


def clock_slope(time, differential, instant, span=2e-12):
    inside = (time > instant - span) & (time < instant + span)
    if np.count_nonzero(inside) < 3:
        inside = np.argsort(np.abs(time - instant))[:3]
    return float(np.polyfit(time[inside], differential[inside], 1)[0])


def clock_edges(wave, vdd, anchor_delay, vdd_tx=None):
    """Launch edge and the deskew-output edges that it and the following ck8 fall cause."""
    time = wave["time"]
    half = vdd / 2
    vdd_tx = vdd if vdd_tx is None else vdd_tx
    launch = launch_edge(time, wave["v(ck8)"], vdd_tx, MEASURED_EDGE)
    fall = first_after(crossings(time, wave["v(ck8)"], vdd_tx / 2, rising=False), launch, "falling ck8 edge")
    transmit = wave["v(tx_ckp)"] - wave["v(tx_ckn)"]
    receive = wave["v(rx_ckp)"] - wave["v(rx_ckn)"]

    # Each step of the chain is shorter than a period, except the deskew line, whose
    # delay from the line bench picks the edge
    edges = {}
    for name, start, rising, phase, delayed in (("even", launch, True, "v(ckb)", "v(ckbd)"),
                                                 ("odd", fall, False, "v(ck)", "v(ckd)")):
        sent = first_after(crossings(time, transmit, 0.0, rising), start, "transmit clock crossing")
        received = first_after(crossings(time, receive, 0.0, rising), sent, "receive clock crossing")
        local = first_after(crossings(time, wave[phase], half, rising=False), received, f"falling {phase}")
        sampling = nearest(crossings(time, wave[delayed], half, rising=False), local + anchor_delay, f"falling {delayed}")
        edges[name] = {"transmit": sent, "receive": received, "local": local, "deskew": sampling,
                       "slope": clock_slope(time, receive, received)}
    return launch, edges


def group_power(wave, groups, vdd, start, stop):
    """Mean power of each supply group over a window."""
    time = wave["time"]
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"power window {start * 1e12:.1f} to {stop * 1e12:.1f} ps lies outside the run")
    supplies = {group: (vdd, wave[f"i(v{group})"], 1.0) for group in groups}
    _, energy = energy_per_bit(time, supplies, start, stop, 1)
    return {group: value / (stop - start) for group, value in energy.items()}


def pad_average(wave, start, stop):
    """Mean of the receive clock pads over a window of whole periods: what the reference filter sees."""
    time = wave["time"]
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"pad window {start * 1e12:.1f} to {stop * 1e12:.1f} ps lies outside the run")
    grid = np.linspace(start, stop, int(round((stop - start) / 0.1e-12)) + 1)
    average = 0.5 * (np.interp(grid, time, wave["v(rx_ckp)"]) + np.interp(grid, time, wave["v(rx_ckn)"]))
    return float(np.mean(average[:-1]))


REFERENCE_PROBE = "v(vref)"
# With dynamic gmin stepping one code's operating point at the split-die corner ended on a
# false solution (a trim inverter at 50 mV with megamperes in its supply). Source stepping
# solved every code. Plain Newton before it only adds time.
OPERATING_POINT_OPTIONS = [f".option {SOURCE_STEPPING}"]


def front_end_deck_lines(route, env, title, pads_v, reference_code, trim_even, trim_odd):
    """rx_reference on pads held at pads_v and both slicers on vref at their trim codes, up to the control block.

    The reference table and the lane's start both solve this circuit's operating point.
    """
    params, _ = route_settings(route)
    vdd = env["vdd"]
    deck = [title]
    deck += includes(env, [])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += [
        "Vfe vdd_fe 0 {vdd}",
        "Vslc vdd_slc 0 {vdd}",
        f"Vpads pads 0 {pads_v:.9g}",
        *reference_lines("pads pads", "vdd_fe", vdd, reference_code),
        "",
        "* SLICERS ON VREF, HELD IN RESET",
        "Vcal_en cal_en 0 0",
        *trim_sources("te", trim_even, vdd),
        *trim_sources("to", trim_odd, vdd),
        f"Xslc_even pads vref cal_en vdd_slc {trim_pins('te')} outp_even outn_even vdd_slc 0 rx_slicer",
        f"Xslc_odd pads vref cal_en vdd_slc {trim_pins('to')} outp_odd outn_odd vdd_slc 0 rx_slicer",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("outp_even", "outn_even", "outp_odd", "outn_odd")),
        *OPERATING_POINT_OPTIONS,
        ".control", "set num_threads=1", f"pre_osdi {env['osdi']}",
    ]
    return deck


def reference_deck(route, env, pads_v):
    """rx_reference with its pads held at the running clock's average, both slicers on vref, all 32 codes."""
    vdd = env["vdd"]
    deck = front_end_deck_lines(route, env, f"* viepp block bench, reference against trim code, {route.name} route",
                                pads_v, TRIM_MIDDLE, TRIM_MIDDLE, TRIM_MIDDLE)
    for code in range(TRIM_CODES):
        deck += [f"alter vvt{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in reversed(range(5))]
        deck += ["op"]
    # Printed after every operating point, because ngspice's notes on gmin stepping can
    # land in the middle of a printed line
    deck += [f"print {reference_plot(code)}" for code in range(TRIM_CODES)]
    deck += ["quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def reference_plot(code):
    return f"op{code + 1}.{REFERENCE_PROBE}"


def reference_table(route, env, pads_v):
    log = run_ngspice(env["folder"], f"blocks_reference_{route.name}", reference_deck(route, env, pads_v))
    names = [reference_plot(code) for code in range(TRIM_CODES)]
    values = print_values(log, names)
    if any(len(values[name]) != 1 for name in names):
        raise BenchError(f"{log}: the reference was not printed once at each of the {TRIM_CODES} codes")
    table = np.array([values[name][0] for name in names])
    if np.any(np.diff(table) <= 0):
        raise BenchError(f"{log}: the reference does not rise with every trim code")
    return table


# CLOCK-LINE CROSSTALK

CLOCK_CROSSTALK_PROBES = ["v(rx_ckp)", "v(rx_ckn)"]
CROSSTALK_START = 20e-12  # start of the aggressor edge


def crosstalk_deck(route, env, waveform_file):
    """The clock pair held (ckp low, ckn high) while one aggressor bit passes beside it."""
    params, elements = route_settings(route)
    vdd = env["vdd"]
    stop = CROSSTALK_START + route.aggressor_window_s
    deck = [f"* viepp block bench, clock-line crosstalk, {route.name} route"]
    deck += includes(env, ["channel_section", route.channel])
    deck += [".param " + " ".join(f"{name}={value:g}" for name, value in params.items()), ""]
    deck += [
        "Vsupply vdd 0 {vdd}",
        "Vsupply_tx vdd_tx 0 {vdd_tx}",
        "",
        "* SEGMENTS WITH THEIR GATES HELD",
        # Only the segments set the pair's source impedance while the clock is held, so
        # kit cells hold their gates in place of the idle predrivers
        "Vgate_on gate_on_src 0 0",
        "Vgate_off gate_off_src 0 {vdd_tx}",
        "Xhold_on 0 vdd_tx gate_on_src gate_on INVx2_ASAP7_75t_SL",
        "Xhold_off 0 vdd_tx gate_off_src gate_off INVx2_ASAP7_75t_SL",
        *(f"Xsegment_p{index} gate_on gate_on tx_ckp vdd_tx 0 {env['segment']}" for index in range(8)),
        *(f"Xsegment_n{index} gate_off gate_off tx_ckn vdd_tx 0 {env['segment']}" for index in range(8)),
        "",
        "* CHANNEL, PADS AND AGGRESSOR",
        elements["xclock_channel"],
        *(elements[name] for name in ("rclock_aggressor_far",) if name in elements),
        *(f"Cpad_{net} {net} 0 150f" for net in ("tx_ckp", "tx_ckn", "rx_ckp", "rx_ckn",
                                                  "clock_aggressor_near", "clock_aggressor_far")),
        aggressor_source("clock_aggressor", CROSSTALK_START, env["vdd_tx"]),
        "Rclock_aggressor clock_aggressor_source clock_aggressor_near 50",
        "",
        "* RECEIVER",
        "Vterm_en term_en 0 {route_term_en*vdd}",
        "Xterm_ckp rx_ckp term_en vdd 0 rx_termination",
        "Xterm_ckn rx_ckn term_en vdd 0 rx_termination",
        "Xreceiver rx_ckp rx_ckn ckr ckbr vdd 0 clk_receiver",
        "Cw_ckr ckr 0 {0.15f*wire_scale}",
        "Cw_ckbr ckbr 0 {0.15f*wire_scale}",
        *lumped_filters(BITS),
        "",
    ]
    deck += control(env, f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}", waveform_file, CLOCK_CROSSTALK_PROBES,
                    LOOSE_TOLERANCES)
    return "\n".join(deck) + "\n", stop


# DATA MEASUREMENTS

def window(time, values, start, length, step=STEP):
    """Samples step apart from start over length; the run must cover them."""
    count = int(round(length / step)) + 1
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-9):
        raise BenchError(f"window {start * 1e12:.1f} to {grid[-1] * 1e12:.1f} ps lies outside the run")
    return np.interp(grid, time, values)


def mean_level(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return float(np.mean(values[inside]))


BASELINE_SPAN = 100e-12
BASELINE_TOLERANCE = 0.5e-3  # V, the line must sit this close to its steady zero before the pulse


CROSSING_BOUND = 8 * UI  # launch to the data crossing


def rise_crossing(wave, vdd, plan, zero_v, one_v):
    """Launch of the first 1 and the time from it to the pad's crossing of the mid-level.

    The pad must sit at its steady zero before the launch.
    """
    time, pad = wave["time"], wave["v(rx_pad)"]
    rise_launch = launch_edge(time, wave["v(ck8)"], vdd, plan.rise_edge)
    before = mean_level(time, pad, rise_launch - BASELINE_SPAN, rise_launch)
    if abs(before - zero_v) > BASELINE_TOLERANCE:
        raise BenchError(f"the pad sits at {before * 1e3:.2f} mV before the rising edge, its steady zero is"
                         f" {zero_v * 1e3:.2f} mV")
    middle = 0.5 * (zero_v + one_v)
    rising = crossings(time, pad, middle, rising=True)
    crossing = first_after(rising, rise_launch, "data crossing after the rising edge") - rise_launch
    if crossing > CROSSING_BOUND:
        raise BenchError(f"the data crossing comes {crossing * 1e12:.1f} ps after its launch edge")
    return rise_launch, crossing


def data_figures(wave, vdd, plan, zero_v, one_v):
    """Rising and falling edge responses at the pad, and the data crossing of the rising edge.

    The falling response is what is left of the pad once the rising response is
    taken off, continued past its window along its fitted tail as the model does.
    """
    time, pad = wave["time"], wave["v(rx_pad)"]
    rise_launch, crossing = rise_crossing(wave, vdd, plan, zero_v, one_v)
    fall_launch = launch_edge(time, wave["v(ck8)"], vdd, plan.fall_edge)
    step = one_v - zero_v
    rise = window(time, pad, rise_launch, plan.edge_window) - zero_v
    heading = approached_level(rise)
    if abs(heading - step) > LEVEL_TOLERANCE * step:
        raise BenchError(f"the rising edge heads for {heading * 1e3:.2f} mV above the steady zero, the levels"
                         f" deck's step is {step * 1e3:.2f} mV")
    rise_tail = tail_constant(rise, step)
    held = Edge(0.0, STEP, rise, step, rise_tail)
    fall = window(time, pad, fall_launch, plan.edge_window) - zero_v
    fall -= held.at(fall_launch - rise_launch + STEP * np.arange(len(fall)))
    fall_tail = tail_constant(fall, -step)
    return {"rise_launch": rise_launch, "fall_launch": fall_launch, "rise_v": rise, "fall_v": fall,
            "rise_tail_s": rise_tail, "fall_tail_s": fall_tail, "data_crossing_s": crossing}


TAIL_SPAN = 3 * PERIOD  # between the two means of a tail fit
TAIL_LIMIT = 2e-9
LEVEL_SPAN = 2 * PERIOD  # between the three means of an end level
LEVEL_TOLERANCE = 0.015  # of the step, between the levels deck and the rising edge's end level


def approached_level(response):
    """Level that the response approaches, from its means over three ck8 periods.

    The periods end with the window and lie LEVEL_SPAN apart, or closer in a short
    window. For a geometric approach (shrinking steps of one sign) the level is
    extrapolated as in Aitken's method, otherwise it is the last mean.
    """
    period = int(round(PERIOD / STEP))
    span = min(int(round(LEVEL_SPAN / STEP)), (len(response) - period) // 2)
    if span < period:
        raise BenchError(f"an edge response of {len(response)} samples is too short for its end level")
    early, middle, late = (float(np.mean(response[len(response) - period - lag:len(response) - lag]))
                           for lag in (2 * span, span, 0))
    change, previous = late - middle, middle - early
    if change == 0 or previous == 0 or not 0 < change / previous < 1:
        return late
    ratio = change / previous
    return late + change * ratio / (1 - ratio)


def tail_constant(response, step_v):
    """Time constant of the response's approach to step_v over the end of its window.

    The shortfall is averaged over the last ck8 period and over the period TAIL_SPAN
    before it. A shortfall that does not shrink in the same sign gives 0 (no tail),
    and a very slow one is held at TAIL_LIMIT.
    """
    period = int(round(PERIOD / STEP))
    span = int(round(TAIL_SPAN / STEP))
    if len(response) < period + span:
        raise BenchError(f"an edge response of {len(response)} samples is too short for its tail fit")
    late = step_v - float(np.mean(response[-period:]))
    early = step_v - float(np.mean(response[-period - span:-span]))
    if late == 0 or early / late <= 1:
        return 0.0
    return min(TAIL_SPAN / np.log(early / late), TAIL_LIMIT)


def data_energy(wave, vdd, plan, rise_launch, fall_launch):
    """PRBS energy per bit of the data groups from the edge run.

    With P00 and P11 the powers held at zero and at one and Er, Ef the energy of
    each edge over the level it ends in, a random bit costs UI*(P00 + P11)/2 +
    (Er + Ef)/4, since each held state takes half the bits and each edge a quarter.
    P00 is read over the ck8 periods before the rise and P11 over the last period
    before the fall, so that the long route's unsettled tail does not count as edge
    energy. Supply power does not superpose (the pull-ups alone draw it), so this
    overstates the short route's driver, whose transitions seldom start from a
    settled level.
    """
    zero = group_power(wave, DATA_GROUPS, vdd, rise_launch - POWER_PERIODS * PERIOD, rise_launch)
    one = group_power(wave, DATA_GROUPS, vdd, fall_launch - PERIOD, fall_launch)
    held = fall_launch - rise_launch
    rising = group_power(wave, DATA_GROUPS, vdd, rise_launch, fall_launch)
    falling = group_power(wave, DATA_GROUPS, vdd, fall_launch, fall_launch + plan.edge_window)
    energy = {}
    for group in DATA_GROUPS:
        extra = (rising[group] - one[group]) * held + (falling[group] - zero[group]) * plan.edge_window
        energy[group] = UI * (zero[group] + one[group]) / 2 + extra / 4
    return energy


# PARAMETER SET

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER not set; run through signoff")
    return corner


def characterise(route_name, env, command=None, figures=None):
    """The model's parameter set of one route at the corner of env, from transistor runs."""
    if route_name not in ROUTES:
        raise BenchError(f"unknown route {route_name}")
    route = ROUTES[route_name]
    anchor = ANCHOR_CODE
    if "dies" not in env:
        dies.prepare(env)
    group_drivers(route, env)
    vdd = env["vdd"]
    vdd_tx = env["vdd_tx"]
    folder = env["folder"]
    cpu = {}
    figures = {} if figures is None else figures

    # CLOCK PADS WITH THE CLOCK STOPPED
    # Their midpoint holds the reference inputs of the decks without the clock lines.
    started = child_cpu()
    start_values, env["clock_midpoint"] = receiver_start(route, env)

    # LEVELS
    levels = steady_levels(route, env)

    # DATA AND CROSSTALK PULSES
    plan = data_plan(route)
    waveform = folder / f"blocks_data_{route.name}.txt"
    waveform.unlink(missing_ok=True)
    run_ngspice(folder, f"blocks_data_{route.name}", data_deck(route, env, plan, waveform.name))
    wave = load(waveform, DATA_PROBES, stop_time=plan.stop)
    data = data_figures(wave, vdd_tx, plan, levels["zero_v"], levels["one_v"])
    data_energy_fj = data_energy(wave, vdd_tx, plan, data["rise_launch"], data["fall_launch"])
    cpu["data"] = child_cpu() - started

    started = child_cpu()
    waveform = folder / f"blocks_aggressors_{route.name}.txt"
    waveform.unlink(missing_ok=True)
    run_ngspice(folder, f"blocks_aggressors_{route.name}", crosstalk_data_deck(route, env, plan, waveform.name))
    wave = load(waveform, CROSSTALK_PROBES, stop_time=plan.aggressor_stop)
    data.update(crosstalk_figures(wave, plan, levels["zero_v"]))
    cpu["aggressors"] = child_cpu() - started

    # SLICER
    started = child_cpu()
    slicer = characterise_slicer(route, env)
    env["aperture_delay"] = slicer["aperture_delay_s"]  # for the drift runs, as is the clock tap below
    cpu["slicer"] = child_cpu() - started

    # CLOCK PATH AT THE ANCHOR CODE
    started = child_cpu()
    wave = clock_run(route, env, start_values, f"blocks_clock_{route.name}")
    cpu["clock"] = child_cpu() - started

    # DESKEW LINE ON THE SPINE TAP
    # The far tap does not swing rail to rail with doubled wire loads, and the line's delay
    # steps follow the shape of its input, so the line bench replays a period of the tap.
    started = child_cpu()
    launch = launch_edge(wave["time"], wave["v(ck8)"], vdd_tx, MEASURED_EDGE)
    env["clock_tap"] = tap_period(wave, "v(ckb)", vdd, launch)
    _, _, line = characterise_deskew(env, range(ANCHOR_CODE, ANCHOR_CODE + DESKEW_STRIDE), env["clock_tap"])
    cpu["deskew"] = child_cpu() - started

    launch, edges = clock_edges(wave, vdd, line[anchor], vdd_tx)
    shift = line - line[anchor]
    sample_even = edges["even"]["deskew"] - launch + slicer["aperture_s"] + shift
    sample_odd = edges["odd"]["deskew"] - launch + slicer["aperture_s"] + shift
    slope = 0.5 * (abs(edges["even"]["slope"]) + abs(edges["odd"]["slope"]))
    steady = launch_edge(wave["time"], wave["v(ck8)"], vdd_tx, AVERAGE_EDGE)
    clock_power = group_power(wave, CLOCK_GROUPS, vdd, steady, steady + POWER_PERIODS * PERIOD)
    clock_average = pad_average(wave, steady, steady + POWER_PERIODS * PERIOD)

    # REFERENCE AT EVERY TRIM CODE
    started = child_cpu()
    reference = reference_table(route, env, clock_average)
    cpu["reference"] = child_cpu() - started

    # CLOCK-LINE CROSSTALK
    started = child_cpu()
    waveform = folder / f"blocks_crosstalk_{route.name}.txt"
    waveform.unlink(missing_ok=True)
    deck, stop = crosstalk_deck(route, env, waveform.name)
    run_ngspice(folder, f"blocks_crosstalk_{route.name}", deck)
    wave = load(waveform, CLOCK_CROSSTALK_PROBES, stop_time=stop)
    differential = wave["v(rx_ckp)"] - wave["v(rx_ckn)"]
    base = mean_level(wave["time"], differential, 0.0, CROSSTALK_START)
    clock_crosstalk = window(wave["time"], differential, CROSSTALK_START, route.aggressor_window_s) - base
    cpu["crosstalk"] = child_cpu() - started

    # ENERGY
    # The block benches do not hold the 4:1 serializer trees with their ck4 and ck2
    # buffers (part of tx_ser), the rx_demux2 stages and the second divider (part of
    # rx_dmx), so those are missing here and the lane's own figure holds them.
    breakdown = {group: value * 1e15 for group, value in data_energy_fj.items()}
    for group in ("rx_dsk", "rx_slc", "rx_dmx"):
        breakdown[group] = clock_power[group] * UI * 1e15
    for group in ("ck_ser", "ck_pre", "ck_drv", "ck_crx", "ck_cbuf"):
        breakdown[group] = clock_power[group] * UI / 16 * 1e15

    parameters = Parameters(
        route=route.name,
        corner=corner_name(),
        generated_by=command or f"python3 -m benches.blocks {route.name}",
        vdd=vdd,
        ui_s=UI,
        step_s=STEP,
        zero_v=levels["zero_v"],
        one_v=levels["one_v"],
        reference_v=float(reference[TRIM_MIDDLE]),
        reference_trim_v=reference - reference[TRIM_MIDDLE],
        clock_average_v=clock_average,
        edge_start_s=0.0,
        rise_v=data["rise_v"],
        fall_v=data["fall_v"],
        rise_tail_s=data["rise_tail_s"],
        fall_tail_s=data["fall_tail_s"],
        aggressor_start_s=0.0,
        aggressor_low_v=data["aggressor_low_v"],
        aggressor_high_v=data["aggressor_high_v"],
        clock_aggressor_start_s=0.0,
        clock_aggressor_v=clock_crosstalk,
        clock_slope_v_per_s=slope,
        trim_offset_v=slicer["trim_offset_v"],
        aperture_s=slicer["aperture_s"],
        decision_time_s=slicer["decision_time_s"],
        sample_even_s=sample_even,
        sample_odd_s=sample_odd,
        data_crossing_s=data["data_crossing_s"],
        energy_pj_per_bit=sum(breakdown.values()) * 1e-3,
        energy_breakdown_fj=breakdown,
    )
    parameters.validate()

    settling = edge_settling_pct(parameters)
    anchor_even = edges["even"]["deskew"]
    anchor_odd = edges["odd"]["deskew"]
    figures.update({
        "edge_settling_error_pct": max(settling, key=abs),
        "rise_settling_error_pct": settling[0],
        "fall_settling_error_pct": settling[1],
        "slicer_offset_mv": slicer["slicer_offset_v"] * 1e3,
        # review V4: falling ckbd less the falling ckd before it, less half a period
        "sampling_skew_ps": (anchor_even - (anchor_odd - PERIOD) - UI) * 1e12,
        "clock_anchor_code": anchor,
        "clock_average_mv": clock_average * 1e3,
        "clock_midpoint_mv": env["clock_midpoint"] * 1e3,
        "reference_trim_step_mv": float(reference[-1] - reference[0]) / (TRIM_CODES - 1) * 1e3,
        "deskew_range_ps": (line[-1] - line[0]) * 1e12,
        "deskew_max_step_ps": float(np.max(np.diff(line))) * 1e12,
    })
    figures.update({f"cpu_{part}_s": value for part, value in cpu.items()})
    return parameters


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ROUTES:
        sys.exit(f"usage: python3 -m benches.blocks {{{','.join(ROUTES)}}}")
    route = argv[0]
    figures = {}
    try:
        env = environment()
        parameters = characterise(route, env, figures=figures)
        parameters.save(env["folder"] / f"parameters_{route}.json")
    except (BenchError, WaveformError, ValueError) as error:
        sys.exit(f"blocks {route}: error: {error}")
    print(f"energy_pj_per_bit = {parameters.energy_pj_per_bit:.4f}")
    print(f"data_crossing_ps = {parameters.data_crossing_s * 1e12:.2f}")
    print(f"aperture_ps = {parameters.aperture_s * 1e12:.2f}")
    print(f"decision_time_ps = {parameters.decision_time_s * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
