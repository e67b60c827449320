import argparse
import json
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blocks, dies, lane_compare, logic_lane, train
from benches import model as model_bench
from benches.spice_run import (LOOSE_TOLERANCES, BenchError, control, count_devices, environment, netlist_lines,
                               pwl, run_ngspice, subcircuits)
from model import bits as bitstream
from model.energy import energy_per_bit
from model.eye import measure_eye
from model.parameters import Parameters
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent
PARENTS = ["tx_driver", "tx_bit", "tx_clock", "rx_clock", "rx_bit", "lane"]
CHANNELS = ["channel_section", "channel_short", "channel_long"]

UI = 62.5e-12
PERIOD = 2 * UI  # ck8
SIMULATED_BITS = 157  # the run's bound, start-up and pipeline included
MAX_STEP = 2e-12
EDGE = 10e-12  # bench PWL edges into the kit-cell drivers
AGGRESSOR_EDGE = 15e-12

# Bench stand-ins. The streams, ck4, ck2 and the reset come as ramps behind 100 ohm, placed
# where the INVx2 kit cell put its output at tt (2.0 to 2.9 ps after the middle of its 10 ps
# input edge, 2.5 to 3.0 ps from 20% to 80%). They save the cells' 52 devices. ck8 and ck8b
# keep their kit cells, because the block benches time every launch from ck8.
STAND_IN_DELAY = 2.5e-12
STAND_IN_RAMP = 4.5e-12
STAND_IN_OHMS = 100
STAND_IN_SHIFT = EDGE / 2 + STAND_IN_DELAY - STAND_IN_RAMP / 2  # source edge start to ramp start
CLOCK_SOURCES = {  # first falling edge of the source, its low time and period, as ck8's in lane_common.sp
    "ck4": (69e-12, 115e-12, 250e-12),
    "ck4b": (194e-12, 115e-12, 250e-12),
    "ck2": (174e-12, 240e-12, 500e-12),
    "ck2b": (424e-12, 240e-12, 500e-12),
}

# Bench timing. The streams change on the falling edges of ck2 (424 ps plus
# whole periods) and word m is taken by the ck2 rising edge near 174 ps + m*500 ps,
# so serial bit k leaves the final mux near FIRST_BIT + k*UI plus the
# transmitter's latency, which the eye search finds as its lag.
STREAM_SHIFT = 424e-12
SERIAL_ORDER = [0, 1, 2, 3, 4, 5, 6, 7]  # s index of serial bit k within its word of eight
FIRST_BIT = 174e-12

# Receive side: q0..q7 change just after a rising edge of ck2o and are read at
# its falling edges after RX_VALID, q0 the earliest bit of the word. The bench releases the
# bit's reset at RESET_RELEASE, at no particular phase of ckd, and rx_reset_retime releases
# the dividers after the second rising edge of ckd that follows a low half of ckd. The
# divider counts the next ckd rise as its first. The first falling edge of ck2o after it
# still holds a stale bit and the second holds a whole word. The retimer waits for the
# clock, so the stale fall moves with the clock's start: 1.15 to 1.24 ns at the locked
# corners and 1.29 ns at ss_cold with the receiving die slow, where ckd first ran at
# 0.55 ns, and about 0.9 ns later with doubled wire loads at ss_hot, where ckd ran
# periodically only from about 0.88 ns. RX_VALID lies after all of them, and the run's stop
# 8 ns after it, so sixteen falling edges of ck2o follow it wherever they fall.
RESET_RELEASE = 0.345e-9  # middle of the release
SUPPLY_RAMP = 100e-12  # as lane_common.sp
RX_VALID = 1.8e-9

ENERGY_START = 1.85e-9  # one whole PRBS period from here, ending before the run's stop
PRBS_PERIOD = 127
WORD = 8 * UI

DATA_GROUPS = ["tx_ser", "tx_pre", "tx_drv", "rx_fe", "rx_slc", "rx_dmx", "rx_dsk"]
CLOCK_GROUPS = ["ck_ser", "ck_pre", "ck_drv", "ck_crx", "ck_cbuf"]
TRANSMIT_GROUPS = {"tx_ser", "tx_pre", "tx_drv", "ck_ser", "ck_pre", "ck_drv"}


@dataclass
class Route:
    name: str
    deck: str  # segment functions, termination, reference tap and codes
    reference: str  # node probed as the slicer threshold


ROUTES = {
    "long": Route("long", "benches/lane_long.sp", "xlane.xrx.vref"),
    "short": Route("short", "benches/lane_short.sp", "xlane.xrx.vref"),
}


# STIMULUS

# PRBS order and seed of every line. Bit k of each pattern is timed from FIRST_BIT + k*UI
# (the victim's at the final mux, before the transmitter's latency), so the model can
# superpose the same victim and aggressor alignments.
PATTERNS = {
    "victim": (7, 0x7F),
    "aggressor1": (9, 0x1A5),
    "aggressor3": (15, 0x2B3D),
    "clock_aggressor": (9, 0x0F3),
}
AGGRESSORS = ["aggressor1", "aggressor3", "clock_aggressor"]
# The read window opens 0.5 ns later than in the runs whose release the bench timed from the
# trained phase, and every pattern starts a word earlier in its sequence, at its first bit,
# so the window holds the same victim and aggressor bits. The aggressors do not repeat with
# the victim, and the reference offset, read from a few steady runs of the victim, moved by
# 1.1 mV at tt when the window took other instances of them.
PATTERN_START = 0


@dataclass(frozen=True)
class Start:
    """Reset release, read window, energy window and run length of a lane run.

    With doubled wire loads at ss_hot ckd ran periodically only from about 0.88 ns, and a
    release at 0.53 ns left the first ck2o fall after a read window that opened at 1.3 ns on
    a stale word (2 and 1 wrong bits on the two routes). Such runs once released a word later
    than plain ones. The retimer now waits for the clock, so every run keeps one timing.
    """
    reset_release: float = RESET_RELEASE
    rx_valid: float = RX_VALID
    energy_start: float = ENERGY_START
    bits: int = SIMULATED_BITS
    pattern_start: int = PATTERN_START

    @property
    def stop(self):
        return self.bits * UI


PLAIN_START = Start()


def patterns(count, start=PLAIN_START):
    return {name: bitstream.prbs(order, start.pattern_start + count, seed)[start.pattern_start:]
            for name, (order, seed) in PATTERNS.items()}


def serial_bits(count, start=PLAIN_START):
    return patterns(count, start)["victim"]


def stand_in(name, node, source):
    return [source, f"Rdrv_{name} {node}_src {node} {STAND_IN_OHMS}"]


def stimulus(vdd, start=PLAIN_START):
    words = start.bits // 8 + 2
    serial = serial_bits(words * 8, start)
    lines = ["* DATA STREAMS, 2 Gb/s"]
    for stream in range(8):
        position = SERIAL_ORDER.index(stream)
        levels = [serial[8 * word + position] for word in range(words)]
        times = [STREAM_SHIFT + STAND_IN_SHIFT + (word - 1) * 8 * UI for word in range(words)]
        times[0] = 0.0
        lines += stand_in(f"s{stream}", f"s{stream}",
                          pwl(f"stream{stream}", f"s{stream}_src", times, levels, STAND_IN_RAMP, vdd))

    lines.append("* SERIALIZER CLOCKS, 4 AND 2 GHZ")
    for name, (fall, low, period) in CLOCK_SOURCES.items():
        # the ramp keeps the kit cell's high time, the source's low time between edge middles
        high = low + EDGE - STAND_IN_RAMP
        lines += stand_in(name, name, f"V{name}_src {name}_src 0 pulse(0 {vdd:g} {fall + STAND_IN_SHIFT:.4e}"
                                      f" {STAND_IN_RAMP:.4e} {STAND_IN_RAMP:.4e} {high:.4e} {period:.4e})")

    count = start.bits + 8
    times = [FIRST_BIT + bit * UI for bit in range(count)]
    aggressors = patterns(count, start)
    lines.append("* AGGRESSORS, 15 ps edges")
    for name in AGGRESSORS:
        lines.append(pwl(name, f"{name}_source", times, aggressors[name], AGGRESSOR_EDGE, vdd))
    return "\n".join(lines) + "\n", serial


def reset_stimulus(release):
    # high with the receiving die's supply ramp, then released
    start = release - STAND_IN_RAMP / 2
    return "\n".join(["* RESET", *stand_in("rst", "rst", f"Vrst_src rst_src 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}}"
                                                         f" {start:.4e} {{vdd}} {start + STAND_IN_RAMP:.4e} 0)")]) + "\n"


# DECK

def probe_names(route):
    probes = ["v(rx_pad)", f"v({route.reference})", "v(ck2o)", "v(xlane.xrx.ckd)", "v(xlane.xrx.ckbd)", "v(ck8)"]
    probes += [f"v(q{index})" for index in range(8)]
    probes += [f"i(v{group})" for group in DATA_GROUPS + CLOCK_GROUPS]
    return probes


def write_deck(route, env, waveform_file, start=PLAIN_START):
    stop = start.stop
    if "grouped" not in env:
        blocks.group_drivers(blocks.ROUTES[route.name], env)
    includes = [env["header"], env["netlist"], env["dies"], *env["far_cells"]]
    includes += dies.parents(env, PARENTS + CHANNELS)
    includes += [env["folder"] / "stimulus.sp", env["folder"] / "codes.sp", env["folder"] / "start.sp",
                 REPOSITORY / route.deck,
                 REPOSITORY / "benches" / "lane_common.sp"]
    probes = probe_names(route)

    deck = [f"* viepp lane, {route.name} route"]
    if "grouped" in env:
        deck += ["* Each driver's slices and segments of one function are grouped into one instance",
                 "* with m written on every element. They share inputs and output, so the circuit is",
                 "* the same with about 600 fewer devices to evaluate."]
    deck += [f".include {path}" for path in includes]
    # The supplies ramp from zero, because the operating point of the whole
    # lane does not converge with its mid-biased clock receiver and loads
    deck += control(env, f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic", waveform_file, probes, LOOSE_TOLERANCES)
    return "\n".join(deck) + "\n", probes, stop


# TRAINED CODES

def codes_deck(codes, parameters):
    """The .param lines that set the lane's deskew and trim inputs from the trained codes.

    The reference filter and its lumped neighbours start at the values that the reference
    bench gives for the trained code and that the clock bench gives for the pads' average.
    """
    names = {"deskew": ("trained_code", 7), "trim_even": ("trained_te", 5), "trim_odd": ("trained_to", 5),
             "reference_trim": ("trained_vt", 5)}
    lines = ["* Trained by the logic on the model of this corner"]
    for key, (prefix, width) in names.items():
        code = int(codes[key])
        if not 0 <= code < 2 ** width:
            raise BenchError(f"trained {key} code {code} does not fit {width} bits")
        lines.append(".param " + " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in reversed(range(width))))
    lines.append(f".param start_clock_average={parameters.clock_average_v:.6g}")
    return "\n".join(lines) + "\n"


def trained_reference(parameters, codes):
    """The reference at the trained code, from the reference bench of the corner."""
    return parameters.reference_v + parameters.reference_trim_v[int(codes["reference_trim"])]


# START OF THE FRONT END

# The reference filter, the slicers' trim bias behind megohms, their trim nodes behind 128k
# and the gate nodes that share charge with them take 10 to 50 ns to settle from zero, and
# the lane run is 10 ns long. They start at the operating point of the trained codes,
# which the lane's own rx_reference and both slicers give with the pads at their measured
# average, and vref also takes back the filter's start-up charge (below). The StrongARM
# nodes and the data gate follow the clock or the pad within a period and start from zero
# with them.
FRONT_END = {"xref": "rx_reference", "xslc_even": "rx_slicer", "xslc_odd": "rx_slicer"}
FAST_NODES = {"tail", "x_data", "x_ref", "gate_data"}
START_TOLERANCE_V = 2e-3  # the slicers' trims differ from the reference bench's middle code


def internal_nodes(netlist, cell):
    _, bodies = subcircuits(netlist, title=False)
    lines = [line for line in netlist_lines(netlist, title=False)
             if line.lower().startswith(f".subckt {cell} ")]
    if cell not in bodies or len(lines) != 1:
        raise BenchError(f"the netlist defines no single subcircuit {cell}")
    ports = {name.lower() for name in lines[0].split()[2:]}
    nodes = []
    for line in bodies[cell]:
        fields = line.split()
        kind = fields[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            raise BenchError(f"{cell}: unexpected element {fields[0]}")
        for node in fields[1:1 + count]:
            node = node.lower()
            if node not in ports and node not in ("0", "gnd") and node not in nodes:
                nodes.append(node)
    return [node for node in nodes if node not in FAST_NODES]


def front_end_deck(route, env, parameters, codes):
    deck = blocks.front_end_deck_lines(
        blocks.ROUTES[route.name], env,
        f"* viepp lane, operating point of the front end at the trained codes, {route.name} route",
        parameters.clock_average_v, int(codes["reference_trim"]), int(codes["trim_even"]), int(codes["trim_odd"]))
    deck.append("op")
    probes = ["v(vref)"] + [f"v({instance}.{node})" for instance, cell in FRONT_END.items()
                            for node in internal_nodes(env["netlist"], cell)]
    deck += [f"print {probe}" for probe in probes] + ["quit", ".endc", ".end"]
    return "\n".join(deck) + "\n", probes


def front_end_start(route, env, parameters, codes):
    """.ic lines that start the lane's reference and slicers at their operating point."""
    deck, probes = front_end_deck(route, env, parameters, codes)
    log = run_ngspice(env["folder"], f"lane_front_end_{route.name}", deck)
    values = blocks.print_values(log, probes)
    missing = [probe for probe in probes if len(values[probe]) != 1]
    if missing:
        raise BenchError(f"{log}: no operating value for {', '.join(missing[:3])}")
    expected = trained_reference(parameters, codes)
    if abs(values["v(vref)"][0] - expected) > START_TOLERANCE_V:
        raise BenchError(f"{log}: vref {values['v(vref)'][0] * 1e3:.2f} mV at the trained codes, the reference"
                         f" bench gave {expected * 1e3:.2f} mV")
    starts = {probe: values[probe][0] for probe in probes}
    starts["v(vref)"] += start_charge_v(route, env, parameters)
    lines = [f".ic v(xlane.xrx.{probe[2:-1]})={value:.6g}" for probe, value in starts.items()]
    return "\n".join(lines) + "\n"


# START-UP CHARGE OF THE FILTER
# The pads sit near 0 V until the transmitter's clock starts and reach their average about
# 0.5 ns later, which takes charge off vref. The filter gives it back with its 45 to 60 ns
# time constant, far slower than the run, while on silicon the training alone lasts
# microseconds. vref therefore starts above its operating point by
# exactly the charge that the pads of the clock bench, ramped and started as in the lane,
# take from the filter over that bench's run.
def filter_start_v(time, pads_average, average_v, tau_s, pad_ohms, farads):
    """Start of the filter node above its settled value, so that it is settled at the end of the pads' record."""
    time = np.asarray(time, dtype=float)
    pads_average = np.asarray(pads_average, dtype=float)
    if time.ndim != 1 or time.shape != pads_average.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the pads' record needs rising times and one average for each")
    if not all(np.isfinite(value) and value > 0 for value in (tau_s, pad_ohms, farads)):
        raise BenchError("the filter's time constant, pad resistance and capacitance must be positive")
    # each pad feeds the node through its own resistor, so their average drives half of one
    current = (pads_average - average_v) / (pad_ohms / 2)
    return -float(np.trapezoid(current * np.exp((time - time[0]) / tau_s), time)) / farads


def passive_scales():
    values = dies.passives()
    if values is None:
        raise BenchError(f"{dies.RSCALE} and {dies.CSCALE} must both be set; run through signoff")
    return values


def start_charge_v(route, env, parameters):
    waveform = env["folder"] / f"blocks_clock_{route.name}.txt"
    wave = load(waveform, ["v(rx_ckp)", "v(rx_ckn)"])
    rscale, cscale = passive_scales()
    tau_s = logic_lane.reference_tau_s(route.name, rscale, cscale)
    return filter_start_v(wave["time"], 0.5 * (wave["v(rx_ckp)"] + wave["v(rx_ckn)"]), parameters.clock_average_v,
                          tau_s, logic_lane.PAD_OHMS * rscale, logic_lane.FILTER_FARADS * cscale)


def trained_codes(route, env, details):
    """Block benches at this corner, then the logic's training on their model."""
    started = children_cpu_seconds()
    parameters = blocks.characterise(route.name, env, figures=details)
    details["blocks_cpu_seconds"] = children_cpu_seconds() - started
    parameters.save(env["folder"] / f"parameters_{route.name}.json")
    codes = train.train(parameters, env["folder"] / f"train_{route.name}")
    (env["folder"] / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    return parameters, codes


# COST

def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# MEASUREMENTS

def recover_words(time, wave, t_from, vdd):
    threshold = vdd / 2
    instants = crossings(time, wave["v(ck2o)"], threshold, rising=False)
    instants = instants[instants > t_from]
    if len(instants) < 16:
        raise BenchError(f"only {len(instants)} falling ck2o edges after {t_from:.3g} s")
    received = []
    for instant in instants:
        for output in range(8):
            q = wave[f"v(q{output})"]
            received.append(int(np.interp(instant, time, q) > threshold))
    return received


def reference_offset(time, volts, eye, serial, threshold, start=PLAIN_START):
    # Midpoint of the steady levels: the last bit of every run of four or more
    sampling = FIRST_BIT + (np.arange(len(serial)) + eye.lag_ui + eye.phase_ui) * UI
    inside = (sampling > start.rx_valid) & (sampling < time[-1])
    ones, zeros = [], []
    for index in range(4, len(serial)):
        run = serial[index - 3:index + 1]
        if inside[index] and len(set(run)) == 1 and (index + 1 >= len(serial) or serial[index + 1] != run[0]):
            (ones if run[0] else zeros).append(np.interp(sampling[index], time, volts))
    if not ones or not zeros:
        raise BenchError("no steady ones or zeros in the window")
    return threshold - 0.5 * (np.mean(ones) + np.mean(zeros))


def even_sampling_instants(time, wave, vdd, aperture, start=PLAIN_START):
    # The even slicer decides on the falling edge of the deskewed ckb
    edges = crossings(time, wave["v(xlane.xrx.ckbd)"], vdd / 2, rising=False)
    edges = edges[edges > start.rx_valid]
    if len(edges) < 8:
        raise BenchError("the deskewed ckb has too few edges")
    return edges + aperture


def model_comparison(env, wave, eye, parameters, codes, start=PLAIN_START):
    time = wave["time"]
    launch = lane_compare.launch_grid(time, wave["v(ck8)"], env["vdd_tx"])
    instants = even_sampling_instants(time, wave, env["vdd"], parameters.aperture_s, start)
    count = start.bits + 8
    figures, note = lane_compare.compare(parameters, patterns(count, start), FIRST_BIT, (start.rx_valid, time[-1]),
                                         eye, launch, instants, int(codes["deskew"]),
                                         reference_v=trained_reference(parameters, codes))
    return figures, note


def analyse(route, env, wave, serial, parameters=None, codes=None, start=PLAIN_START):
    time = wave["time"]
    received = recover_words(time, wave, start.rx_valid, env["vdd"])
    errors, compared, rotation = bitstream.compare(received, serial[:PRBS_PERIOD])

    threshold = float(np.mean(wave[f"v({route.reference})"][time > start.rx_valid]))
    eye = measure_eye(time, wave["v(rx_pad)"], UI, serial, FIRST_BIT, threshold,
                      (start.rx_valid, time[-1]), max_lag_ui=32)
    offset = reference_offset(time, wave["v(rx_pad)"], eye, serial, threshold, start)

    energy_start = start.energy_start
    energy_stop = energy_start + PRBS_PERIOD * UI
    def supply(group):
        return env["vdd_tx"] if group in TRANSMIT_GROUPS else env["vdd"]

    supplies = {group: (supply(group), wave[f"i(v{group})"], 1.0) for group in DATA_GROUPS}
    supplies.update({group: (supply(group), wave[f"i(v{group})"], 1 / 16) for group in CLOCK_GROUPS})
    energy, breakdown = energy_per_bit(time, supplies, energy_start, energy_stop, PRBS_PERIOD)

    figures = {
        "bits_compared": f"{compared}",
        "bit_errors": f"{errors}",
        "eye_height_mv": f"{eye.height_v * 1e3:.2f}",
        "eye_width_ui": f"{eye.width_ui:.4f}",
        "energy_pj_per_bit": f"{energy * 1e12:.4f}",
        "reference_offset_mv": f"{offset * 1e3:.2f}",
    }
    figures.update({f"energy_{group}_fj": f"{value * 1e15:.2f}" for group, value in breakdown.items()})
    note = (f"prbs rotation {rotation}, eye lag {eye.lag_ui} UI, phase {eye.phase_ui:.3f} UI,"
            f" threshold {threshold * 1e3:.1f} mV")

    if parameters is not None:
        compared, model_note = model_comparison(env, wave, eye, parameters, codes, start)
        figures.update({name: f"{value:.3f}" for name, value in compared.items()})
        note += ", " + model_note
    return figures, note


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lane")
    parser.add_argument("route", choices=sorted(ROUTES))
    parser.add_argument("--waveform", type=Path,
                        help="measure this earlier run's waveform file instead of simulating")
    args = parser.parse_args(argv)
    route = ROUTES[args.route]

    try:
        env = dies.prepare(environment())
        start = PLAIN_START
        text, serial = stimulus(env["vdd_tx"], start)
        stop = start.stop
        cost, budget = {}, {}
        if args.waveform:
            waveform_file = args.waveform
            probes = probe_names(route)
            parameters = Parameters.load(args.waveform.parent / f"parameters_{route.name}.json")
            codes = json.loads((args.waveform.parent / "codes.json").read_text())
        else:
            started = children_cpu_seconds()
            details = {}
            parameters, codes = trained_codes(route, env, details)
            cost["training_cpu_seconds"] = f"{children_cpu_seconds() - started:.1f}"
            cost.update({name: f"{value:.1f}" for name, value in details.items()
                         if name.startswith("cpu_") or name == "blocks_cpu_seconds"})
            budget = model_bench.budget_figures(parameters, codes, details)
            (env["folder"] / "codes.sp").write_text(codes_deck(codes, parameters))
            (env["folder"] / "start.sp").write_text(front_end_start(route, env, parameters, codes))
            (env["folder"] / "stimulus.sp").write_text(text + reset_stimulus(start.reset_release))
            waveform_file = env["folder"] / f"lane_{route.name}.txt"
            deck, probes, stop = write_deck(route, env, waveform_file, start)
            deck_file = env["folder"] / f"lane_{route.name}.sp"
            deck_file.write_text(deck)
            cost["devices"] = f"{count_devices(deck_file)}"

            # ngspice's own rusage times are wall clock, so the CPU time is the
            # operating system's account of the ngspice process
            cpu_before = children_cpu_seconds()
            run_ngspice(env["folder"], f"lane_{route.name}", deck)
            cost["cpu_seconds_per_bit"] = f"{(children_cpu_seconds() - cpu_before) / start.bits:.3f}"
        wave = load(waveform_file, probes, stop_time=stop)
        figures, note = analyse(route, env, wave, serial, parameters, codes, start)
        figures.update({
            "deskew_code": f"{int(codes['deskew'])}",
            "trim_even_code": f"{int(codes['trim_even'])}",
            "trim_odd_code": f"{int(codes['trim_odd'])}",
            "reference_trim_code": f"{int(codes['reference_trim'])}",
            "clock_average_mv": f"{parameters.clock_average_v * 1e3:.2f}",
            "trained_reference_mv": f"{trained_reference(parameters, codes) * 1e3:.2f}",
            "training_time_us": f"{float(codes['training_time_us']):.3f}",
        })
        figures.update(budget)
        figures.update(cost)
    except (BenchError, WaveformError, ValueError, OSError) as error:
        sys.exit(f"lane_{args.route}: error: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    if env["split"]:
        note += f", transmitting die at {env['vdd_tx']:g} V and rscale {env['rscale_tx']:g}"
    if args.waveform:
        note += ", devices, CPU time and the budget figures are printed only by a simulated run"
    print(f"# {note}")


if __name__ == "__main__":
    main()
