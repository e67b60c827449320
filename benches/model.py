import sys

from benches import drift
from benches.blocks import ROUTES, characterise
from benches.spice_run import BenchError, environment
from benches.train import train
from model.pda import SLICERS, budget, sampling_phase
from model.waveform import WaveformError

COMMAND = "python3 -m benches.model"
CODES = ("deskew", "trim_even", "trim_odd", "reference_trim")


def trained_codes(parameters, folder):
    """Codes that the logic trains on this parameter set; there is no default."""
    codes = train(parameters, folder)
    missing = [name for name in CODES if name not in codes]
    if missing:
        raise BenchError(f"training gave no {', '.join(missing)}")
    return codes


def clock_excess_s(parameters):
    """How much later the even slicer samples at code 0 than the data edge reaches the slicer.

    Both are counted from the same transmit clock edge, so this is the receive clock path's
    silicon delay less the data path's, whose drift after training the deskew cannot see.
    """
    return parameters.sample_even_s[0] - parameters.data_crossing_s


def route_figures(parameters, codes):
    """Budget at the trained deskew code, the worse of the two slicers."""
    results = [budget(parameters, sampling_phase(parameters, slicer, codes["deskew"]), slicer) for slicer in SLICERS]
    return min(results, key=lambda result: result["timing_margin_ui"])


# The short route's block benches run in every lane_short job, which prints the same
# settling and budget figures, so this bench characterises the long route only.
ROUTES_HERE = ("long",)


def budget_figures(parameters, codes, details):
    """Settling of the edge responses and the 1e-15 budget at the trained codes."""
    result = route_figures(parameters, codes)
    return {
        "edge_settling_error_pct": f"{details['edge_settling_error_pct']:.2f}",
        "rise_settling_error_pct": f"{details['rise_settling_error_pct']:.2f}",
        "fall_settling_error_pct": f"{details['fall_settling_error_pct']:.2f}",
        "budget_eye_height_mv": f"{result['eye_height_mv']:.2f}",
        "budget_eye_width_ui": f"{result['eye_width_ui']:.4f}",
        "budget_timing_margin_ui": f"{result['timing_margin_ui']:.4f}",
        "clock_crosstalk_ps": f"{result['clock_crosstalk_ps']:.2f}",
        "clock_shift_early_ps": f"{result['clock_shift_early_ps']:.2f}",
        "clock_shift_late_ps": f"{result['clock_shift_late_ps']:.2f}",
        "centring_error_ui": f"{result['centring_error_ui']:.4f}",
        "clock_excess_ps": f"{clock_excess_s(parameters) * 1e12:.2f}",
    }


# precision of each drift figure, by the first marker found in its name
DRIFT_FORMATS = (("_ui", ".4f"), ("_ps", ".2f"), ("_step_", ".0f"), ("cpu_", ".1f"))


def drift_lines(route, figures):
    lines = []
    for name, value in figures.items():
        form = next((form for marker, form in DRIFT_FORMATS if marker in name), None)
        if form is None:
            raise BenchError(f"drift figure {name} has no known unit")
        lines.append(f"{route}_{name} = {value:{form}}")
    return lines


def main():
    lines = []
    try:
        env = environment()
        for route in ROUTES_HERE:
            if route not in ROUTES:
                raise BenchError(f"unknown route {route}")
            details = {}
            parameters = characterise(route, env, command=f"{COMMAND} ({route} route)", figures=details)
            parameters.save(env["folder"] / f"parameters_{route}.json")
            codes = trained_codes(parameters, env["folder"] / f"train_{route}")
            result = route_figures(parameters, codes)

            lines += [
                f"{route}_eye_height_mv = {result['eye_height_mv']:.2f}",
                f"{route}_eye_width_ui = {result['eye_width_ui']:.4f}",
                f"{route}_timing_margin_ui = {result['timing_margin_ui']:.4f}",
                f"{route}_energy_pj_per_bit = {parameters.energy_pj_per_bit:.4f}",
                f"{route}_edge_settling_error_pct = {details['edge_settling_error_pct']:.2f}",
                f"{route}_rise_settling_error_pct = {details['rise_settling_error_pct']:.2f}",
                f"{route}_fall_settling_error_pct = {details['fall_settling_error_pct']:.2f}",
                f"{route}_rise_tail_ps = {parameters.rise_tail_s * 1e12:.1f}",
                f"{route}_fall_tail_ps = {parameters.fall_tail_s * 1e12:.1f}",
                f"{route}_sampling_skew_ps = {details['sampling_skew_ps']:.2f}",
                f"{route}_pda_eye_height_mv = {result['pda_eye_height_mv']:.2f}",
                f"{route}_pda_eye_width_ui = {result['pda_eye_width_ui']:.4f}",
                f"{route}_clock_crosstalk_ps = {result['clock_crosstalk_ps']:.2f}",
                f"{route}_clock_shift_early_ps = {result['clock_shift_early_ps']:.2f}",
                f"{route}_clock_shift_late_ps = {result['clock_shift_late_ps']:.2f}",
                f"{route}_centring_error_ui = {result['centring_error_ui']:.4f}",
                f"{route}_aperture_ps = {parameters.aperture_s * 1e12:.2f}",
                f"{route}_decision_time_ps = {parameters.decision_time_s * 1e12:.2f}",
                f"{route}_data_crossing_ps = {parameters.data_crossing_s * 1e12:.2f}",
                f"{route}_clock_excess_ps = {clock_excess_s(parameters) * 1e12:.2f}",
                f"{route}_deskew_range_ps = {details['deskew_range_ps']:.2f}",
            ]
            lines += [f"{route}_{name}_code = {codes[name]}" for name in CODES]
            lines.append(f"{route}_training_time_us = {codes['training_time_us']:.3f}")
            lines += drift_lines(route, drift.measure(ROUTES[route], env, parameters, codes["deskew"]))
            lines += [f"{route}_{name} = {value:.1f}" for name, value in details.items() if name.startswith("cpu_")]
    except (BenchError, WaveformError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
