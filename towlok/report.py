"""Plots and results table from the loop bench's runs"""

import json
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from towlok import tuning  # noqa: E402

CORNER_ORDER = {"tt": 0, "ss_hot": 1, "ff_cold": 2, "ss_cold": 3, "ff_hot": 4}
# A sign-off folder also holds each planted fault's runs (faults/NAME/run/spec/...), which a recursive glob
# finds first. Every plot and figure is read from the folder's own spec/BENCH/CORNER/ runs and nowhere else.
SPEC = "spec"
# Each figure with the run that makes it when the bench runs the settling and transistor runs
FIGURES = [
    ("lock_error_ps", "Lock error, last 20 reference cycles", "ps", "max 50", "settling"),
    ("drift_ps", "Drift of the mean offset, last 10 against the 10 before", "ps", "max 2", "settling"),
    ("initial_step_ps", "Phase step at the divider's release", "ps", "min 150", "settling"),
    ("count_error", "Count error, last 20 reference cycles", "cycles", "max 0", "transistor"),
    ("transistor_model_gap_ps", "Gap to the model's response to its own step, last 20 reference cycles", "ps",
     "max 12", "transistor"),
    ("swing_mvpp", "Differential output swing", "mV pp", "min 400", "transistor"),
    ("duty_pct", "Duty cycle at the zero crossings, worst cycle", "%", "47 to 53", "transistor"),
    ("power_mw", "Power in lock, driver included", "mW", "max 36 (tt)", "transistor"),
    ("standin_blocks", "Blocks replaced by stand-ins", "", "max 0", "transistor"),
    ("transistor_step_ps", "Step from the lock offset at the release", "ps", "", "transistor"),
    ("free_running_gap_mhz", "Oscillator before the release, off the fitted curve", "MHz", "", "transistor"),
    ("correction_ratio", "Part of the step removed, against the model's part", "", "0.5 to 1.5", "transistor"),
    ("first_pulse_fc", "Pump's excess charge in the first cycles after the release", "fC", "", "bench"),
    ("oscillator_drift_mhz", "Free-running oscillator's drift by the end of the transistor run", "MHz", "", "bench"),
    ("model_error_settling_pct", "Gap between model and settling run", "% of step", "", "model"),
    ("model_error_transistor_pct", "Gap between model and transistor run", "% of step", "", "model"),
    ("model_error_settling_plain_pct", "Gap to the settling run, model without its start disturbances",
     "% of step", "", "model"),
    ("model_error_transistor_plain_pct", "Gap to the transistor run, model without its start disturbances",
     "% of step", "", "model"),
    ("model_error_pct", "Largest gap between model and loop", "% of step", "max 20", "model"),
    ("preset_band", "Preset band", "", "", "bench"),
    ("preset_vctrl_v", "Preset control voltage", "V", "", "bench"),
    ("final_vctrl_v", "Control voltage in lock", "V", "", "whole loop"),
    ("settling_final_vctrl_v", "Control voltage in lock", "V", "", "settling"),
    ("sim_ns", "Simulated time", "ns", "", "whole loop"),
    ("loop_cpu_s", "CPU time of the loop runs", "s", "", "whole loop"),
    ("settling_sim_ns", "Simulated time", "ns", "", "settling"),
    ("settling_cpu_s", "CPU time, probe included", "s", "", "settling"),
    ("settling_minutes", "Wall time, probe included", "min", "", "settling"),
    ("transistor_sim_ns", "Simulated time", "ns", "", "transistor"),
    ("transistor_cpu_s", "CPU time", "s", "", "transistor"),
    ("transistor_minutes", "Wall time", "min", "", "transistor"),
    ("bench_cpu_s", "CPU time of the whole bench", "s", "", "bench"),
    ("loop_minutes", "Wall time of the whole bench", "min", "", "bench"),
]


def spec_runs(run_folder, bench, name):
    """The named file of every corner's run of a bench in the folder's spec run, tt first."""
    folder = Path(run_folder) / SPEC / bench
    found = [path for path in folder.glob(f"*/{name}") if path.is_file()]
    return sorted(found, key=lambda path: (CORNER_ORDER.get(path.parent.name, len(CORNER_ORDER)), path.parent.name))


def summaries(run_folder):
    found = spec_runs(run_folder, "loop", "loop_summary.json")
    if not found:
        raise SystemExit(f"no {SPEC}/loop/CORNER/loop_summary.json under {run_folder}: run the loop bench first")
    loaded = [json.loads(path.read_text()) for path in found]
    return sorted(loaded, key=lambda summary: CORNER_ORDER.get(summary["corner"], len(CORNER_ORDER)))


def phase_trace(axis, run, label):
    phase = list(zip(*run["phase_ps"]))
    axis.plot([t * 1e9 for t in phase[0]], phase[1], ".-", markersize=3, label=label)
    if run.get("model_ps"):
        model = list(zip(*run["model_ps"]))
        axis.plot([t * 1e9 for t in model[0]], model[1], "-", color="C1", lw=1, label="model")
    axis.legend(fontsize=8)
    axis.set_ylabel("fb - ref (ps)")


def plot_whole_loop(summary, path):
    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    phase_trace(phase_axis, summary, "transistors")
    phase_axis.axhspan(-50, 50, color="0.9")
    vctrl = list(zip(*summary["vctrl"]))
    vctrl_axis.plot([t * 1e9 for t in vctrl[0]], vctrl[1])
    vctrl_axis.set_ylabel("vctrl, cycle mean (V)")
    vctrl_axis.set_xlabel("time (ns)")
    phase_axis.set_title(f"Transistor loop at {summary['corner']}: 200 ps step (pump extracted, other cells schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_two_runs(summary, path):
    settling, transistor = summary["runs"]["settling"], summary["runs"]["transistor"]
    figure, (settling_axis, transistor_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    phase_trace(settling_axis, settling, "settling run")
    settling_axis.axhspan(-50, 50, color="0.9")
    settling_axis.set_title(f"Settling run at {summary['corner']}: 200 ps step, behavioural oscillator and dividers "
                            "fitted at the corner", fontsize=9)
    phase_trace(transistor_axis, transistor, "transistor run")
    transistor_axis.axhline(transistor["lock_offset_ps"], color="0.6", lw=0.8, ls="--")
    transistor_axis.set_title(f"Transistor run at {summary['corner']}: every block on transistors, started in lock",
                              fontsize=9)
    transistor_axis.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_lock(summary, path):
    """The settling and transistor runs, or the whole transistor loop of --full, with the model."""
    if "runs" in summary:
        plot_two_runs(summary, path)
    else:
        plot_whole_loop(summary, path)


def plot_tuning(run_folder, path):
    """Each band's range over vctrl 0.4-0.8 V at every corner that the vco bench ran."""
    tables = spec_runs(run_folder, "vco", tuning.TABLE_FILE)
    if not tables:
        print(f"no vco bench runs under {run_folder}: no tuning plot")
        return
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for offset, found in enumerate(tables):
        corner = found.parent.name
        table = tuning.band_table(json.loads(found.read_text())["text"])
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
    plots = [path for path in spec_runs(run_folder, "model", "phase_noise.png") if path.parent.name == "tt"]
    if not plots:
        print(f"no model bench run at tt under {run_folder}: no phase-noise plot")
        return
    path = plot_folder / "phase_noise_tt.png"
    shutil.copyfile(plots[0], path)
    print(f"wrote {path}")


def table(found):
    corners = [summary["corner"] for summary in found]
    two_runs = ["runs" in summary for summary in found]
    if any(two_runs) and not all(two_runs):
        raise SystemExit("the summaries mix the whole loop with the two runs: rerun every corner alike")
    lines = ["| figure | run | unit | limit | " + " | ".join(corners) + " |", "|---|---|---|---|" + "---|" * len(corners)]
    for key, words, unit, limit, run in FIGURES:
        values = [summary["figures"].get(key) for summary in found]
        if all(value is None for value in values):
            continue
        run = run if all(two_runs) else "whole loop"
        lines.append(f"| {words} | {run} | {unit} | {limit} | "
                     + " | ".join("" if v is None else f"{v:.4g}" for v in values) + " |")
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
