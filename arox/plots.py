# ==============================================================================
# plots.py : datasheet figures from the project's benches
# ==============================================================================

import argparse
import json
import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import channel, spice  # noqa: E402

FOLDER = spice.ROOT / "doc/plots"

# The ladder is converged to 0.1 dB up to 2.4 GHz
VALID = 2.4e9


def _caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def channel_loss(path):
    """Bench model against the converged ladder: victim and DQS S21, FEXT, NEXT and the near-end reflection."""
    found = channel.comparison(spice.work_folder("channel/plot"))
    frequency = found["frequency"]
    (model3, model1), (ladder3, ladder1) = found["model"], found["ladder"]
    shown = (frequency >= 10e6) & (frequency <= VALID)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    curves = (("victim S21", model3[:, 4, 1], ladder3[:, 4, 1], "tab:blue"),
              ("DQS line S21", model1[:, 1, 0], ladder1[:, 1, 0], "tab:cyan"),
              ("FEXT from line a", model3[:, 4, 0], ladder3[:, 4, 0], "tab:orange"),
              ("NEXT from line a", model3[:, 1, 0], ladder3[:, 1, 0], "tab:green"),
              ("victim near-end S11", model3[:, 1, 1], ladder3[:, 1, 1], "tab:red"))
    for label, fitted, reference, colour in curves:
        axes.semilogx(frequency[shown] / 1e9, 20 * np.log10(np.abs(fitted[shown])), color=colour, label=label)
        axes.semilogx(frequency[shown] / 1e9, 20 * np.log10(np.abs(reference[shown])), ":", color="k",
                      linewidth=0.8)
    axes.plot([], [], ":", color="k", linewidth=0.8, label="converged ladder")
    loss = channel.loss_db(frequency, model3[:, 4, 1], 800e6)
    axes.plot(0.8, -loss, "ko", markersize=4)
    axes.annotate(f"{loss:.2f} dB at 800 MHz", (0.8, -loss), textcoords="offset points", xytext=(6, 6), fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transfer (dB, 40 ohm)")
    axes.set_xlim(0.01, VALID / 1e9)
    axes.set_ylim(-70, 2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, f"CHANNEL_DQ3 and CHANNEL_DQS, vector fit against converged ladder, "
                     f"python3 -m arox.plots, no corner, {date.today()}")
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Eye at the CTLE output
# ------------------------------------------------------------------------------

def ctle_eye(path, folder=None):
    """Two-UI overlay of the CTLE output from the lane's PRBS run, with the four thresholds."""
    folder = Path(folder or spice.ROOT / "build/work/lane_tt")
    summary = json.loads((folder / "summary.json").read_text())
    columns = ["v_xlane_outp", "v_xlane_outn"]
    table = spice.read_table(folder / "prbs0.txt", columns + ["v_deser_clk", "i_vdd", "v_xlane_clk_even"] + [
        f"v_{prefix}_data{bit}" for prefix in ("ev", "od") for bit in range(4)])
    ui = 1.0 / summary["rate"]
    time, wave = table["time"], (table["v_xlane_outp"] - table["v_xlane_outn"]) * 1e3
    start = summary["t0"] + summary["settle"] * ui
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(0, 2 * ui, 201)
    for first in np.arange(start, time[-1] - 2 * ui, ui):
        axes.plot(grid / ui, np.interp(first + grid, time, wave), color="tab:blue", linewidth=0.3, alpha=0.4)
    for name, level in sorted(summary["thresholds"].items()):
        axes.axhline(level * 1e3, linewidth=0.8, linestyle="--", color="0.2")
        axes.annotate(name.upper(), (1.98, level * 1e3), fontsize=7, ha="right", va="bottom")
    axes.axvline(summary["phase_ui"], color="tab:red", linewidth=0.8)
    axes.axvline(summary["phase_ui"] + 1, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_xlim(0, 2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _caption(figure, f"CTLE output, lane bench at {summary['corner']}, schematic view, {summary['bits']} bits "
                     f"compared, {summary['errors']} errors; inner eye {summary['eye_height_mv']:.0f} mV, "
                     f"{summary['eye_width_ui']:.2f} UI")
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Every plot
# ------------------------------------------------------------------------------

PLOTS = {
    "channel_loss.png": channel_loss,
    "ctle_eye_tt.png": ctle_eye,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("--lane", default=str(spice.ROOT / "build/work/lane_tt"),
                        help="folder of a lane run at tt (make lane writes build/work/lane_tt)")
    parser.add_argument("--only", default="", help="one figure file name")
    arguments = parser.parse_args(argv)
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        if arguments.only and name != arguments.only:
            continue
        if plot is ctle_eye:
            plot(Path(FOLDER, name), arguments.lane)
        else:
            plot(Path(FOLDER, name))
        print(f"wrote {FOLDER / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
