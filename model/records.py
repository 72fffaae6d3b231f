"""Long PRBS eyes and the termination-code sweep of the model, from the
parameters that the model bench wrote at each corner.

usage: records.py IMAGE FOLDER
FOLDER/CORNER/params.txt must exist for every corner; results go to
FOLDER/records.csv and the records beside each params.txt.
"""
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from butterm import MeasurementError  # noqa: E402
from butterm.model_bench import model_errors, read_figures, record_eye, step_flatness  # noqa: E402
from butterm.waves import read_waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LONG_BITS = 100000
SWEEP_BITS = 1000
SEED = 1
WORKERS = 3


def run(image, folder, name, *options):
    command = ["vvp", "-n", str(image), f"+params={folder / 'params.txt'}", f"+out={folder / name}", *options]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {folder / name} failed")
    return read_figures(folder / f"{name}.log")


def eye_and_errors(folder, name):
    waves = read_waves(folder / f"{name}.rx.txt", columns=("time", "vrx"), min_points=100)
    height, _ = record_eye(waves["time"], waves["vrx"], lead_in=16)
    errors, bits = model_errors(folder / f"{name}.bits.txt")
    return height * 1e3, errors, bits


def step_of(folder, name):
    waves = read_waves(folder / f"{name}.rx.txt", columns=("time", "vrx"), min_points=100)
    flatness, full = step_flatness(waves["time"], waves["vrx"], 50.5e-9)
    return flatness, full * 1e3


def corner_records(image, root, corner):
    folder = root / corner
    parameters = read_figures(folder / "params.txt")
    noise = parameters["noise_uv"]
    rows = []

    # LONG EYES
    # noiseless, then with the .noise estimate as a seeded term
    for label, level in (("long", 0.0), ("long_noise", noise)):
        run(image, folder, label, "+mode=link", f"+bits={LONG_BITS}", "+sample_ps=50", f"+seed={SEED}",
            f"+noise_uv={level}")
        eye, errors, bits = eye_and_errors(folder, label)
        rows.append({"corner": corner, "record": label, "code": int(parameters["term_code"]),
                     "eye_mv": eye, "errors": errors, "bits": bits, "noise_uv": level})
        (folder / f"{label}.rx.txt").unlink()

    # TERMINATION CODES
    # every code, then the Z0-matched termination, at the corner's own trim
    for code in list(range(32)) + ["matched"]:
        options = ["+matched=1"] if code == "matched" else [f"+code={code}"]
        name = f"code_{code}"
        run(image, folder, f"{name}_link", "+mode=link", f"+bits={SWEEP_BITS}", *options)
        eye, errors, bits = eye_and_errors(folder, f"{name}_link")
        run(image, folder, f"{name}_step", "+mode=step", *options)
        flatness, full = step_of(folder, f"{name}_step")
        rows.append({"corner": corner, "record": "code", "code": code, "eye_mv": eye, "errors": errors,
                     "bits": bits, "flat_err_pct": flatness, "step_mv": full,
                     "r_term_ohm": 29.9 if code == "matched" else parameters[f"r_term_ohm_{code}"]})
    return rows


def main(image, root):
    image, root = Path(image).resolve(), Path(root).resolve()
    for corner in CORNERS:
        if not (root / corner / "params.txt").exists():
            sys.exit(f"records: {root / corner / 'params.txt'} is missing")
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda corner: corner_records(image, root, corner), CORNERS))
    fields = ["corner", "record", "code", "r_term_ohm", "eye_mv", "errors", "bits", "noise_uv",
              "flat_err_pct", "step_mv"]
    with open(root / "records.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"records: {error}")
