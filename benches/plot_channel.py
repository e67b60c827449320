import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = REPOSITORY / "doc" / "plots" / "channel_loss.png"
COLUMNS = ("frequency_hz", "short_s21_db", "long_s21_db", "long_fext1_db", "long_fext3_db")


def read_response(path):
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.dtype.names != COLUMNS or table.size < 2:
        raise ValueError(f"{path} is not a channel bench response")
    return table


def plot(table, output):
    frequency_ghz = table["frequency_hz"] / 1e9
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.semilogx(frequency_ghz, table["short_s21_db"], label="S21, short route (3.5 mm)")
    axis.semilogx(frequency_ghz, table["long_s21_db"], label="S21, long route (11 mm)")
    axis.semilogx(frequency_ghz, table["long_fext1_db"], label="FEXT, long route, aggressor on line 1")
    axis.semilogx(frequency_ghz, table["long_fext3_db"], "--", label="FEXT, long route, aggressor on line 3")
    axis.axvline(8.0, color="gray", linewidth=0.8)
    axis.set_xlim(frequency_ghz[0], frequency_ghz[-1])
    axis.set_ylim(-60, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S| between 50 ohm ports (dB)")
    axis.set_title("Channel bench, schematic RLGC model, pads excluded")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m benches.plot_channel RESPONSE_CSV [OUTPUT_PNG]", file=sys.stderr)
        return 2
    output = Path(arguments[1]) if len(arguments) == 2 else DEFAULT_OUTPUT
    plot(read_response(arguments[0]), output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
