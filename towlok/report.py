"""Plots and results table from the loop bench's runs"""

import json
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from towlok import tuning  # noqa: E402

CORNER_ORDER = {"tt": 0, "ss_hot": 1, "ff_cold": 2}
FIGURES = [
    ("lock_error_ps", "Lock error, last 20 reference cycles", "ps", "max 50"),
    ("drift_ps", "Drift of the mean offset, last 10 against the 10 before", "ps", "max 2"),
    ("count_error", "Count error, last 20 reference cycles", "cycles", "max 0"),
    ("swing_mvpp", "Differential output swing", "mV pp", "min 400"),
    ("duty_pct", "Duty cycle at the zero crossings, worst cycle", "%", "47 to 53"),
    ("power_mw", "Power in lock, driver included", "mW", "max 36 (tt)"),
    ("initial_step_ps", "Phase step at the divider's release", "ps", "min 150"),
    ("model_error_pct", "Largest gap between model and transistor loop", "% of step", "max 20"),
    ("standin_blocks", "Blocks replaced by stand-ins", "", "max 0"),
    ("preset_band", "Preset band", "", ""),
    ("preset_vctrl_v", "Preset control voltage", "V", ""),
    ("final_vctrl_v", "Control voltage in lock", "V", ""),
    ("sim_ns", "Simulated time", "ns", ""),
    ("loop_cpu_s", "CPU time of the loop runs", "s", ""),
    ("loop_minutes", "Wall time of the whole bench", "min", ""),
]


def summaries(run_folder):
    found = sorted(Path(run_folder).glob("**/loop_summary.json"))
    if not found:
        raise SystemExit(f"no loop_summary.json under {run_folder}: run the loop bench first")
    loaded = [json.loads(path.read_text()) for path in found]
    return sorted(loaded, key=lambda summary: CORNER_ORDER.get(summary["corner"], len(CORNER_ORDER)))


def plot_lock(summary, path):
    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    phase = list(zip(*summary["phase_ps"]))
    vctrl = list(zip(*summary["vctrl"]))
    phase_axis.plot([t * 1e9 for t in phase[0]], phase[1], ".-", markersize=3, label="transistors")
    if summary.get("model_ps"):
        model = list(zip(*summary["model_ps"]))
        phase_axis.plot([t * 1e9 for t in model[0]], model[1], "-", color="C1", lw=1, label="model")
        phase_axis.legend(fontsize=8)
    phase_axis.axhspan(-50, 50, color="0.9")
    phase_axis.set_ylabel("fb - ref (ps)")
    vctrl_axis.plot([t * 1e9 for t in vctrl[0]], vctrl[1])
    vctrl_axis.set_ylabel("vctrl, cycle mean (V)")
    vctrl_axis.set_xlabel("time (ns)")
    phase_axis.set_title(f"Transistor loop at {summary['corner']}: 200 ps step (schematic, ngspice)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_tuning(run_folder, path):
    """Each band's range over vctrl 0.4-0.8 V at every corner that the vco bench ran."""
    logs = sorted(Path(run_folder).glob("**/spec/vco/*/run.log"),
                  key=lambda log: CORNER_ORDER.get(log.parent.name, len(CORNER_ORDER)))
    if not logs:
        print(f"no vco bench runs under {run_folder}: no tuning plot")
        return
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for offset, log in enumerate(logs):
        corner = log.parent.name
        table = tuning.band_table(log.read_text())
        bands = sorted(table)
        shifted = [band + 0.25 * (offset - 1) for band in bands]
        axis.vlines(shifted, [table[b][0] for b in bands], [table[b][1] for b in bands], lw=3, label=corner,
                    color=f"C{offset}")
    axis.axhspan(3.92, 4.08, color="0.9", zorder=0)
    axis.set_xlabel("band")
    axis.set_ylabel("frequency over vctrl 0.4-0.8 V (GHz)")
    axis.set_title("Oscillator bands (schematic, ngspice vco bench)", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def copy_phase_noise(run_folder, plot_folder):
    """Copy the model bench's phase noise by source at tt, where the jitter row is judged."""
    plots = sorted(Path(run_folder).glob("**/spec/model/tt/phase_noise.png"))
    if not plots:
        print(f"no model bench run at tt under {run_folder}: no phase-noise plot")
        return
    path = plot_folder / "phase_noise_tt.png"
    shutil.copyfile(plots[0], path)
    print(f"wrote {path}")


def table(found):
    corners = [summary["corner"] for summary in found]
    lines = ["| figure | unit | limit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for key, words, unit, limit in FIGURES:
        values = [summary["figures"].get(key) for summary in found]
        lines.append(f"| {words} | {unit} | {limit} | " + " | ".join("" if v is None else f"{v:.4g}" for v in values) + " |")
    return "\n".join(lines)


def main():
    run_folder, plot_folder = Path(sys.argv[1]), Path(sys.argv[2])
    found = summaries(run_folder)
    plot_folder.mkdir(parents=True, exist_ok=True)
    for summary in found:
        if summary["standins"]:
            print(f"skipping a run with stand-ins ({', '.join(summary['standins'])})")
            continue
        path = plot_folder / f"lock_{summary['corner']}.png"
        plot_lock(summary, path)
        print(f"wrote {path}")
    plot_tuning(run_folder, plot_folder / "tuning.png")
    copy_phase_noise(run_folder, plot_folder)
    text = table(found)
    (run_folder / "results.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
