import math
import re
from dataclasses import replace
from pathlib import Path

from benches import blocks, dies
from benches.spice_run import BenchError, run_ngspice
from model.waveform import load

# Operating range of the specification, which no drift run may leave
SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (0.0, 105.0)
SUPPLY_STEP = 0.010  # V
TEMPERATURE_STEP = 10.0  # C
SLICERS = ("even", "odd")
RANGE_TOLERANCE = 1e-9

TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ANY_SUPPLY_PARAM = re.compile(r"^\.param\b[^\n]*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


# HEADER

def header_number(match, what):
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"the header's {what} is not a number: {match.group(1)}") from None
    if not math.isfinite(value):
        raise BenchError(f"the header's {what} is not finite: {match.group(1)}")
    return value


def header_conditions(text):
    """Supply and temperature of a header that sets each on a line of its own, exactly once."""
    temperatures = list(TEMPERATURE_LINE.finditer(text))
    supplies = list(SUPPLY_LINE.finditer(text))
    if len(temperatures) != 1:
        raise BenchError(f"the header holds {len(temperatures)} .temp lines, 1 expected")
    if len(supplies) != 1 or len(ANY_SUPPLY_PARAM.findall(text)) != 1:
        raise BenchError("the header must set vdd exactly once, on a .param line of its own")
    return header_number(supplies[0], "vdd"), header_number(temperatures[0], ".temp")


def shifted_header(text, supply_step=0.0, temperature_step=0.0):
    """The header with vdd and .temp moved by the given steps and nothing else changed."""
    vdd, temperature = header_conditions(text)
    text = SUPPLY_LINE.sub(lambda match: f".param vdd={vdd + supply_step:.6g}", text)
    return TEMPERATURE_LINE.sub(lambda match: f".temp {temperature + temperature_step:.6g}", text)


def step_within(values, step, limits, what):
    """+step where every value stays inside limits, otherwise -step; neither fitting is an error."""
    low, high = limits
    for signed in (step, -step):
        if all(low - RANGE_TOLERANCE <= value + signed <= high + RANGE_TOLERANCE for value in values):
            return signed
    shown = ", ".join(f"{value:g}" for value in values)
    raise BenchError(f"a {what} step of {step:g} either way leaves {low:g} to {high:g} from {shown}")


# DRIFT ARITHMETIC

def rates(base, shifted, step, per):
    """Change of each slicer's clock excess for the condition raised by per, from a run step away.

    A negative step (a corner at the top of the range) still gives the change for a rise.
    """
    if not step or not math.isfinite(step):
        raise BenchError(f"drift step of {step} cannot give a rate")
    result = {}
    for slicer in SLICERS:
        if slicer not in base or slicer not in shifted:
            raise BenchError(f"no clock excess of the {slicer} slicer")
        values = (base[slicer], shifted[slicer])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise BenchError(f"the {slicer} slicer's clock excess is not a finite number: {values}")
        result[slicer] = (shifted[slicer] - base[slicer]) * per / step
    return result


def worse(slicer_rates):
    """The slicer's rate of larger magnitude, with its sign."""
    return max((slicer_rates[slicer] for slicer in SLICERS), key=abs)


# RUNS

# A condition moves the slicer's offset and aperture by far less than the block bench's
# search spans, so the drift runs search near the corner's own values, at about the same
# resolution (0.08 mV and 0.06 ps) with fewer runs. A boundary outside fails the run.
OFFSET_SPAN = 5e-3
OFFSET_STEPS = 7
APERTURE_SPAN = 8e-12
APERTURE_STEPS = 8
# The crossing comes about 2 UI after its launch, so the data run stops 4 UI after the launch
CROSSING_WINDOW = 4 * blocks.UI
DRIFT_SLOT = blocks.DESKEW_PROBE_SLOT


def line_delays(env, tap, code, name):
    """Delays of the line at the anchor code and then at code, with the spine tap replayed."""
    slicer = blocks.clock_pin_cell(env, f"{name}_slicer")
    codes = [blocks.ANCHOR_CODE, code]
    deck, starts = blocks.deskew_deck(env, codes, [DRIFT_SLOT] * len(codes), f"{name}.txt", blocks.TAP_PULSES,
                                      tap, slicer)
    run_ngspice(env["folder"], name, deck)
    wave = load(env["folder"] / f"{name}.txt", blocks.DESKEW_PROBES, stop_time=starts[-1])
    anchor, trained = blocks.slot_delays(wave, starts, env["vdd"], blocks.TAP_PULSES, codes)
    return anchor, trained


def crossing_plan(route):
    """The data bench's plan, run only until the first 1 has crossed the mid-level."""
    plan = blocks.data_plan(route)
    stop = blocks.CLOCK_DELAY + plan.rise_edge * blocks.PERIOD + CROSSING_WINDOW + blocks.EDGE_MARGIN
    return replace(plan, stop=stop)


def data_crossing(route, env, levels, name):
    plan = crossing_plan(route)
    waveform = env["folder"] / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    run_ngspice(env["folder"], name, blocks.data_deck(route, env, plan, waveform.name))
    wave = load(waveform, blocks.DATA_PROBES, stop_time=plan.stop)
    return blocks.rise_crossing(wave, env["vdd_tx"], plan, levels["zero_v"], levels["one_v"])[1]


def shifted_environment(env, name, supply_step=0.0, temperature_step=0.0):
    """A copy of env in its own folder, with both dies' supplies and the temperature moved."""
    folder = Path(env["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(shifted_header(Path(env["header"]).read_text(errors="replace"), supply_step,
                                     temperature_step))
    shifted = dict(env, folder=folder, header=header, vdd=env["vdd"] + supply_step,
                   vdd_tx=env["vdd_tx"] + supply_step)
    dies.write_parameters(shifted)
    return shifted


def base_excess(route, env, parameters, code):
    """Each slicer's sampling instant less the data crossing at code, on the corner's own clock run.

    The clock deck, slicer and levels are the corner's own. The line run and the short data
    run are repeated here, so that each drift is a difference of like runs.
    """
    missing = [name for name in ("clock_tap", "aperture_delay") if name not in env]
    if missing:
        raise BenchError(f"the corner's block runs left no {' or '.join(missing)} for the drift runs")
    base = dict(env, folder=Path(env["folder"]) / "drift_base")
    base["folder"].mkdir(parents=True, exist_ok=True)
    anchor, trained = line_delays(base, env["clock_tap"], code, "drift_line")
    levels = {"zero_v": parameters.zero_v, "one_v": parameters.one_v}
    crossing = data_crossing(route, base, levels, f"drift_data_{route.name}")
    instants = {"even": parameters.sample_even_s[blocks.ANCHOR_CODE],
                "odd": parameters.sample_odd_s[blocks.ANCHOR_CODE]}
    return {slicer: instants[slicer] + trained - anchor - crossing for slicer in SLICERS}


def shifted_excess(route, env, parameters, code):
    """The same figure from the block bench's clock, slicer and level decks at env's conditions."""
    vdd, vdd_tx = env["vdd"], env["vdd_tx"]
    start_values, env["clock_midpoint"] = blocks.receiver_start(route, env)
    levels = blocks.steady_levels(route, env)
    crossing = data_crossing(route, env, levels, f"drift_data_{route.name}")

    _, reference = blocks.trim_levels(route, env)
    name = f"blocks_slicer_{route.name}"
    offset, clock = blocks.slicer_offset(route, env, reference[blocks.TRIM_MIDDLE], name,
                                         parameters.trim_offset_v[blocks.TRIM_MIDDLE], OFFSET_SPAN, OFFSET_STEPS)
    aperture, _ = blocks.slicer_aperture(route, env, reference[blocks.TRIM_MIDDLE] + offset, clock, name,
                                         env["aperture_delay"], APERTURE_SPAN, APERTURE_STEPS)

    wave = blocks.clock_run(route, env, start_values, f"blocks_clock_{route.name}")
    launch = blocks.launch_edge(wave["time"], wave["v(ck8)"], vdd_tx, blocks.MEASURED_EDGE)
    tap = blocks.tap_period(wave, "v(ckb)", vdd, launch)
    anchor, trained = line_delays(env, tap, code, "drift_line")
    launch, edges = blocks.clock_edges(wave, vdd, anchor, vdd_tx)
    return {slicer: edges[slicer]["deskew"] - launch + aperture + trained - anchor - crossing
            for slicer in SLICERS}


def measure(route, env, parameters, code):
    """Drift of the sampling point against the data at the trained code, per 10 mV and per 10 C.

    Both dies take the supply step together. The supply steps up unless that leaves the
    specification's range, and so does the temperature.
    """
    started = blocks.child_cpu()
    vdd, temperature = header_conditions(Path(env["header"]).read_text(errors="replace"))
    if abs(vdd - env["vdd"]) > RANGE_TOLERANCE:
        raise BenchError(f"the header sets vdd={vdd:g}, SIGNOFF_VDD is {env['vdd']:g}")
    supply_step = step_within((env["vdd"], env["vdd_tx"]), SUPPLY_STEP, SUPPLY_RANGE, "supply")
    temperature_step = step_within((temperature,), TEMPERATURE_STEP, TEMPERATURE_RANGE, "temperature")

    base = base_excess(route, env, parameters, code)
    supply = shifted_excess(route, shifted_environment(env, "drift_supply", supply_step=supply_step), parameters,
                            code)
    heat = shifted_excess(route, shifted_environment(env, "drift_temperature", temperature_step=temperature_step),
                          parameters, code)
    per_10mv = rates(base, supply, supply_step, SUPPLY_STEP)
    per_10c = rates(base, heat, temperature_step, TEMPERATURE_STEP)
    return {
        "drift_ps_per_10mv": worse(per_10mv) * 1e12,
        "drift_ps_per_10c": worse(per_10c) * 1e12,
        "drift_ui_per_10mv": worse(per_10mv) / blocks.UI,
        "drift_ui_per_10c": worse(per_10c) / blocks.UI,
        "drift_even_ps_per_10mv": per_10mv["even"] * 1e12,
        "drift_odd_ps_per_10mv": per_10mv["odd"] * 1e12,
        "drift_even_ps_per_10c": per_10c["even"] * 1e12,
        "drift_odd_ps_per_10c": per_10c["odd"] * 1e12,
        "drift_supply_step_mv": supply_step * 1e3,
        "drift_temperature_step_c": temperature_step,
        "trained_excess_even_ps": base["even"] * 1e12,
        "trained_excess_odd_ps": base["odd"] * 1e12,
        "cpu_drift_s": blocks.child_cpu() - started,
    }
