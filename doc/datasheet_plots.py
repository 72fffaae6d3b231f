"""Plots and tables of the datasheet from recorded runs.

usage: datasheet_plots.py LINK_RUN MODEL_RECORDS PHASE_FOLDER OUT_FOLDER

LINK_RUN is the link bench's run folder at the worst corner and VTX 0.36 V of a
full signoff run, MODEL_RECORDS the folder of make model-records, PHASE_FOLDER
that of make phase-window. Writes the PNGs into OUT_FOLDER and the tables into
doc/datasheet.md, between their markers.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from butterm.link_post import calibration_end  # noqa: E402
from butterm.model_bench import Z0, R_LINE, LOSS, read_figures  # noqa: E402
from butterm.waves import read_waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def flat_termination(r_s):
    """R_L at which the first arrival equals the settled level."""
    gain = 2 * Z0 * LOSS
    return (gain * (r_s + R_LINE) - Z0 * (r_s + Z0)) / (r_s + Z0 - gain)


# EYE
def eye_plot(link_run, out):
    waves = read_waves(link_run / "link.txt")
    vdd = float(re.search(r"^\.param vdd=(\S+)", (link_run / "header.spice").read_text(), re.M).group(1))
    start = calibration_end(waves["time"], waves["cal_done"], vdd) + 16e-9
    time, differential = waves["time"], 1e3 * (waves["rxp"] - waves["rxn"])
    figure, axes = plt.subplots(figsize=SIZE)
    first = 0.5e-9 + np.ceil((start - 0.5e-9) / 1e-9) * 1e-9
    window = np.linspace(0.0, 2e-9, 401)
    for offset in np.arange(first, time[-1] - 2e-9, 1e-9):
        axes.plot(window * 1e9, np.interp(offset + window, time, differential), color="tab:blue",
                  linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time in two bits (ns)")
    axes.set_ylabel("rxp - rxn (mV)")
    corner, _, vtx = link_run.name.partition("_vtx_")
    axes.set_title(f"Receiver input at {corner}, VTX {vtx or 'of the corner'} V, transistors")
    axes.grid(alpha=0.3)
    save(figure, out / "eye_worst.png")


# STEP
def step_plot(records, out):
    corner = records / "tt"
    code = int(read_figures(corner / "params.txt")["term_code"])
    matched_ohm = read_figures(corner / "step_matched.log")["r_matched_ohm"]
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, colour in (("step.txt", f"trimmed, code {code}, transistors", "tab:blue"),
                                ("step_matched.txt", f"matched, {matched_ohm:.1f} ohm, transistors", "tab:red")):
        waves = read_waves(corner / name, columns=("time", "received"))
        start = np.interp(0.95e-9, waves["time"], waves["received"])
        axes.plot((waves["time"] - 1.025e-9) * 1e9, 1e3 * (waves["received"] - start), label=label, color=colour)
    for name, label, colour in ((f"code_{code}_step", f"trimmed, code {code}, model", "tab:blue"),
                                ("code_matched_step", "matched, 29.9 ohm, model", "tab:red")):
        model = read_waves(corner / f"{name}.rx.txt", columns=("time", "vrx"))
        base = np.interp(50.45e-9, model["time"], model["vrx"])
        axes.plot((model["time"] - 50.5e-9) * 1e9, 1e3 * (model["vrx"] - base), label=label, color=colour,
                  linestyle="--")
    axes.set_xlim(-0.5, 7)
    axes.set_xlabel("time after the data edge (ns)")
    axes.set_ylabel("received step (mV)")
    axes.set_title("Received step at tt, VTX 0.40 V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "step_trimmed_matched.png")


# TERMINATION
def termination_plot(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    rows = []
    for corner in CORNERS:
        values = read_figures(records / corner / "params.txt")
        ohms = [values[f"r_term_ohm_{c}"] for c in codes]
        code = int(values["term_code"])
        axes.plot(codes, ohms, marker=".", color=COLOURS[corner], label=corner)
        axes.plot([code], [ohms[code]], marker="o", markersize=8, fillstyle="none", color=COLOURS[corner])
        rows.append((corner, values["r_s_ohm"], flat_termination(values["r_s_ohm"]), code, ohms[code]))
    axes.axhspan(6, 11, color="grey", alpha=0.12, label="6 to 11 ohm")
    axes.set_xlabel("termination code")
    axes.set_ylabel("termination per side (ohm)")
    axes.set_title("Termination against code, extracted rx_term (circle: code chosen)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "termination_codes.png")
    return rows


# CODE SWEEP
def sweep_plot(records, out):
    with open(records / "records.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    figure, (eyes, flatness) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for corner in CORNERS:
        sweep = [row for row in rows if row["corner"] == corner and row["record"] == "code"]
        codes = [int(row["code"]) for row in sweep if row["code"] != "matched"]
        matched = [row for row in sweep if row["code"] == "matched"][0]
        eyes.plot(codes, [float(row["eye_mv"]) for row in sweep if row["code"] != "matched"],
                  color=COLOURS[corner], label=corner)
        eyes.axhline(float(matched["eye_mv"]), color=COLOURS[corner], linestyle=":")
        flatness.plot(codes, [float(row["flat_err_pct"]) for row in sweep if row["code"] != "matched"],
                      color=COLOURS[corner], label=corner)
        flatness.axhline(float(matched["flat_err_pct"]), color=COLOURS[corner], linestyle=":")
    eyes.set_xlabel("termination code")
    eyes.set_ylabel("eye at the receiver input (mV)")
    flatness.set_xlabel("termination code")
    flatness.set_ylabel("step deviation from settled (%)")
    flatness.axhline(10, color="black", linewidth=0.8)
    for axes in (eyes, flatness):
        axes.grid(alpha=0.3)
    eyes.legend(fontsize=8, title="dotted: Z0-matched", title_fontsize=8)
    figure.suptitle("Model, 1000 bits of PRBS7 at each code, corner's own VTX", fontsize=10)
    save(figure, out / "code_sweep.png")
    return rows


# PHASE WINDOW
def phase_plot(folder, bench_ns, out):
    figure, axes = plt.subplots(figsize=(6.0, 2.6))
    for row_index, corner in enumerate(CORNERS):
        with open(folder / f"{corner}.csv", newline="") as handle:
            found = {}
            for row in csv.DictReader(handle):
                if row["row"] == "link_errors" and "clkphase=" in row["where"]:
                    phase = float(row["where"].split("clkphase=")[1].split("n")[0])
                    found[phase] = float(row["value"])
        phases = sorted(found)
        colours = ["tab:green" if found[p] == 0 else "tab:red" for p in phases]
        axes.scatter(phases, [row_index] * len(phases), c=colours, s=40)
    axes.axvline(bench_ns, color="black", linewidth=0.8)
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(-0.7, len(CORNERS) - 0.3)
    axes.set_xlabel("clkphase (ns); green: no bit error; line: the bench's phase")
    axes.set_title("Link bit errors against clock phase, transistors")
    axes.grid(alpha=0.3, axis="x")
    save(figure, out / "phase_window.png")


# TABLES
# Markdown tables that replace the lines between their markers in the datasheet
def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def replace(path, key, lines):
    begin = f"<!-- {key}, generated by doc/datasheet_plots.py; do not edit -->"
    end = f"<!-- end of {key} -->"
    text = path.read_text()
    if begin not in text or end not in text:
        sys.exit(f"datasheet_plots: {path} has no markers for the {key}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join([begin] + lines + [end]) + tail)


def tables(trim_rows, sweep_rows, records, document):
    replace(document, "trim table",
            table([[corner, f"{r_s:.2f}", f"{r_l:.2f}", code, f"{r_code:.2f}"]
                   for corner, r_s, r_l, code, r_code in trim_rows],
                  ["Corner", "R_S (ohm)", "Flat R_L (ohm)", "Code", "Termination at the code (ohm)"]))

    long_rows = []
    for corner in CORNERS:
        found = {row["record"]: row for row in sweep_rows if row["corner"] == corner}
        quiet, noisy = found["long"], found["long_noise"]
        long_rows.append([corner, quiet["bits"], f"{float(quiet['eye_mv']):.1f}", quiet["errors"],
                          f"{float(noisy['noise_uv']):.0f}", f"{float(noisy['eye_mv']):.1f}", noisy["errors"]])
    replace(document, "long eye table",
            table(long_rows, ["Corner", "Bits", "Eye, no noise (mV)", "Errors", "Noise rms (uV, estimate)",
                              "Eye with noise (mV)", "Errors with noise"]))

    sweep = []
    for corner in CORNERS:
        rows = {row["code"]: row for row in sweep_rows if row["corner"] == corner and row["record"] == "code"}
        chosen = str(int(read_figures(records / corner / "params.txt")["term_code"]))
        for code in ("0", chosen, "31", "matched"):
            row = rows[code]
            label = "Z0-matched" if code == "matched" else "code " + code + (" (chosen)" if code == chosen else "")
            sweep.append([corner, label, "model", f"{float(row['r_term_ohm']):.2f}", f"{float(row['eye_mv']):.1f}",
                          f"{float(row['step_mv']):.1f}", f"{float(row['flat_err_pct']):.2f}"])
        transistor = read_figures(records / corner / "step_matched.log")
        sweep.append([corner, "Z0-matched", "transistors", f"{transistor['r_matched_ohm']:.2f}", "",
                      f"{transistor['step_mv']:.1f}", f"{transistor['flat_err_pct']:.2f}"])
    replace(document, "code sweep table",
            table(sweep, ["Corner", "Termination", "Source", "Ohm per side", "Eye (mV)", "Step (mV)",
                          "Step flatness (%)"]))


def main(link_run, records, phases, out):
    link_run, records, phases, out = map(Path, (link_run, records, phases, out))
    document = Path(__file__).resolve().parent / "datasheet.md"
    out.mkdir(parents=True, exist_ok=True)
    eye_plot(link_run, out)
    step_plot(records, out)
    trim_rows = termination_plot(records, out)
    sweep_rows = sweep_plot(records, out)
    phase_plot(phases, 1.7, out)
    tables(trim_rows, sweep_rows, records, document)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
