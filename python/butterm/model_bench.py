import argparse
import re
import sys

import numpy as np

from butterm import MeasurementError
from butterm.bits import count_errors, falling_crossings, logic_levels, rising_crossings, shifted_pattern
from butterm.eye import eye_height, fold, pattern_shift
from butterm.prbs import prbs7
from butterm.waves import read_waves

# LINE
# the specification's ladder, the same numbers as the step deck
Z0 = 29.9
R_LINE = 103.4
LOSS = np.exp(-1.73)

SOURCE_EDGE = 1.025e-9   # centre of the data edge in the step deck
FIRST_BIT_EDGE = 0.5e-9  # bit k of the PRBS source starts at 0.5 + k ns
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
PHASES = 100
CODES = 32


def read_figures(path):
    """Every 'name = number' line of an ngspice log or a parameter file, the last one winning."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    return figures


def need(figures, name, source):
    if name not in figures:
        raise MeasurementError(f"{source} gives no {name}")
    return figures[name]


# LINE MODEL
def first_arrival(r_s, r_l):
    return 2 * Z0 * r_l * LOSS / ((r_s + Z0) * (r_l + Z0))


def settled(r_s, r_l):
    return r_l / (r_s + R_LINE + r_l)


def step_response(time, r_s, r_l, flight, rise, tail):
    """The model's differential step for a source step of one volt, as line_model computes it:
    a linear front of length rise to the first arrival, and the tail to the settled level."""
    after = np.clip(time - flight, 0.0, None)
    first = first_arrival(r_s, r_l)
    return first * np.clip(after / rise, 0.0, 1.0) + (settled(r_s, r_l) - first) * (1 - np.exp(-after / tail))


def fit_line(steps, r_s, swing):
    """Flight time, front rise time and tail time constant that fit the recorded steps best.

    steps holds (time, received, r_l) records of a step of the data source at
    SOURCE_EDGE; swing is the differential source step (2 VTX). A coarse grid
    is refined twice around its best point.
    """
    records = []
    for time, received, r_l in steps:
        keep = (time >= SOURCE_EDGE - 0.1e-9)
        if np.count_nonzero(keep) < 100:
            raise MeasurementError("a step record ends before the step")
        start = np.interp(SOURCE_EDGE - 0.075e-9, time, received)
        uniform = np.linspace(SOURCE_EDGE, time[-1], 800)
        records.append((uniform - SOURCE_EDGE, np.interp(uniform, time, received) - start, r_l))

    def error(flight, rise, tail):
        return sum(np.mean((swing * step_response(t, r_s, r_l, flight, rise, tail) - change) ** 2)
                   for t, change, r_l in records)

    # The model steps in 5 ps, so the front is kept at 20 ps or more.
    flights = np.linspace(0.05e-9, 1.5e-9, 30)
    rises = np.geomspace(0.02e-9, 1e-9, 20)
    tails = np.geomspace(0.1e-9, 5e-9, 20)
    for _ in range(3):
        best = min((error(f, r, t), f, r, t) for f in flights for r in rises for t in tails)
        _, flight, rise, tail = best
        flights = np.linspace(flight - 2 * (flights[1] - flights[0]), flight + 2 * (flights[1] - flights[0]), 9)
        flights = flights[flights > 0]
        rises = np.clip(rise * np.geomspace(0.8, 1.25, 9), 0.02e-9, None)
        tails = tail * np.geomspace(0.8, 1.25, 9)
    rms = np.sqrt(best[0] / len(records))
    return flight, rise, tail, rms


# SAMPLER THRESHOLDS
def thresholds(waves, vdd, clock_period=2e-9):
    """Input-referred threshold of each sampler from a slow ramp of the input.

    Each decision is read 0.95 of a clock period after its edge, as the link's
    post script reads it, and belongs to the input at its edge. The threshold
    is the input that the fewest decisions contradict (a 1 below it or a 0
    above it), the mean of the best cuts where several tie. Near its threshold
    a sampler can be swayed by the other one's kick, so a stray decision is
    allowed and counted. Returns the two thresholds and the two counts.
    """
    time, vin = waves["time"], waves["vin"]
    edges = {"d0": rising_crossings(time, waves["clk"], vdd / 2),
             "d1": falling_crossings(time, waves["clk"], vdd / 2)}
    found, strays = [], []
    for name, sampling in edges.items():
        sampling = sampling[sampling + 0.95 * clock_period <= time[-1]]
        bits = logic_levels(time, waves[name], sampling + 0.95 * clock_period, vdd)
        inputs = np.interp(sampling, time, vin)
        if np.any(bits < 0):
            raise MeasurementError(f"{name} is undecided at a read instant")
        if not np.any(bits == 0) or not np.any(bits == 1):
            raise MeasurementError(f"{name} does not change over the ramp, its threshold lies outside it")
        order = np.argsort(inputs)
        inputs, bits = inputs[order], bits[order]
        cuts = np.concatenate(([inputs[0] - 1e-4], (inputs[1:] + inputs[:-1]) / 2, [inputs[-1] + 1e-4]))
        contradicted = np.array([np.count_nonzero(bits[inputs < cut] == 1) + np.count_nonzero(bits[inputs > cut] == 0)
                                 for cut in cuts])
        best = contradicted.min()
        if best > len(bits) // 10:
            raise MeasurementError(f"{name} contradicts any threshold in {best} of {len(bits)} decisions")
        found.append(float(np.mean(cuts[contradicted == best])))
        strays.append(int(best))
    return found[0], found[1], strays[0], strays[1]


# TRIMS
def adjacent_steps(table):
    """Smallest and largest change from each code to the next; a monotonic trim has both above zero."""
    steps = np.diff(np.asarray(table, dtype=float))
    if len(steps) == 0 or not np.all(np.isfinite(steps)):
        raise MeasurementError("a trim table needs at least two finite codes")
    return float(steps.min()), float(steps.max())


def sampler_trim_tables(figures, source):
    """Each sampler's trim as the equivalent input that a code adds, relative to code 16.

    The sampler trim deck prints each sampler's threshold at every code, which
    a code that adds an input of x lowers by x.
    """
    tables = []
    for sampler in (0, 1):
        found = [need(figures, f"strim{sampler}_threshold_mv_{c}", source) for c in range(CODES)]
        tables.append([found[16] - value for value in found])
    return tables


# PARAMETERS
def parameters(args):
    step = read_figures(args.step_log)
    rx = read_figures(args.rx_log)
    preamp = read_figures(args.preamp_log)
    slow = read_figures(args.sampler_logs[0])
    fast = read_figures(args.sampler_logs[1])
    noise = read_figures(args.noise_log)

    r_s = need(step, "r_s_ohm", args.step_log)
    code = int(round(need(step, "code", args.step_log)))
    ohms = [need(step, f"r_code_{c}", args.step_log) for c in range(CODES)]
    gain = need(preamp, "gain", args.preamp_log)
    pole = need(preamp, "bw_ghz", args.preamp_log)

    # line: the trimmed step, the two end codes and the Z0-matched termination
    steps = []
    matched = need(read_figures(args.matched_log), "r_matched_ohm", args.matched_log)
    for path, r_l in zip(args.steps + [args.matched_step], [ohms[code], ohms[0], ohms[-1], matched]):
        waves = read_waves(path, columns=("time", "received"))
        steps.append((waves["time"], waves["received"], r_l))
    flight, rise, tail, rms = fit_line(steps, r_s, 2 * args.vtx)

    # trim DAC, input-referred and relative to code 16
    output = [need(rx, f"dac_out_mv_{c}", args.rx_log) for c in range(CODES)]
    dac = [(value - output[16]) / gain for value in output]  # mV
    dac_step_min, dac_step_max = adjacent_steps(dac)

    # sampler trims, sampler-referred and relative to code 16
    sampler_trims = sampler_trim_tables(read_figures(args.sampler_trim_log), args.sampler_trim_log)

    # Thresholds at the ramp's code, referred to code 16: a code that adds
    # dac[c] at the input moves each threshold down by as much.
    waves = read_waves(args.thresholds, columns=("time", "vin", "d0", "d1", "clk"))
    found = thresholds(waves, args.vdd)
    ramp_code = int(round(need(rx, "ramp_code", args.rx_log)))
    threshold0, threshold1 = (value + dac[ramp_code] * 1e-3 for value in found[:2])
    stray0, stray1 = found[2:]

    # Regeneration from 10 mV and 40 mV at the samplers, averaged over the two.
    # Smaller inputs meet the samplers' own offset at some corners.
    clk_q = [need(slow, f"clk_q{k}_ps", args.sampler_logs[0]) for k in (0, 1)]
    clk_q_fast = [need(fast, f"clk_q{k}_ps", args.sampler_logs[1]) for k in (0, 1)]
    regen = np.mean([s - f for s, f in zip(clk_q, clk_q_fast)]) / np.log(4)

    values = {"vdd": args.vdd, "vtx": args.vtx, "r_s_ohm": r_s}
    values.update({f"r_term_ohm_{c}": ohms[c] for c in range(CODES)})
    values.update({"term_code": code, "flight_ns": flight * 1e9, "rise_ns": rise * 1e9,
                   "tail_ns": tail * 1e9, "line_fit_rms_mv": rms * 1e3,
                   "preamp_gain": gain, "preamp_pole_ghz": pole})
    values.update({f"dac_mv_{c}": dac[c] for c in range(CODES)})
    values.update({"dac_step_min_mv": dac_step_min, "dac_step_max_mv": dac_step_max})
    for sampler, table in enumerate(sampler_trims):
        values.update({f"strim{sampler}_mv_{c}": table[c] for c in range(CODES)})
    values.update({"threshold0_mv": threshold0 * 1e3, "threshold1_mv": threshold1 * 1e3,
                   "threshold0_strays": stray0, "threshold1_strays": stray1,
                   "clk_q0_ps": clk_q[0], "clk_q1_ps": clk_q[1], "regen_ps": max(regen, 0.0),
                   "clkphase_ns": args.clkphase_ns,
                   "noise_uv": need(noise, "noise_uv", args.noise_log)})
    return values


# EYES AND ERRORS
def record_eye(time, differential, lead_in, rate_gbps=1.0):
    """Vertical eye over the whole bits after the lead-in, on the source's bit grid."""
    bit_period = 1e-9 / rate_gbps
    start = FIRST_BIT_EDGE + lead_in * bit_period
    count = int(np.floor((time[-1] - start) / bit_period))
    if count < 127:
        raise MeasurementError(f"{count} bits in the eye record, at least one PRBS7 period needed")
    folded = fold(time, differential, start, bit_period, count, PHASES)
    pattern = prbs7()
    shift = pattern_shift(folded, pattern)
    height, _ = eye_height(folded, shifted_pattern(pattern, count, shift))
    return height, count


def model_errors(path):
    """Bit errors of the model's decisions, in time order, against PRBS7."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the decisions in {path}: {error}") from None
    if table.shape[0] < 127 or table.shape[1] != 3:
        raise MeasurementError(f"{path}: {table.shape[0]} decisions, at least 127 needed")
    order = np.argsort(table[:, 0], kind="stable")
    stream = table[order, 2].astype(np.int8)
    errors, _ = count_errors(stream, prbs7())
    return errors, len(stream)


def step_flatness(time, received, step_time):
    """Largest deviation from the settled value, 0.3 ns after the 50% point to 5 ns, in per cent."""
    initial = np.interp(step_time - 0.05e-9, time, received)
    change = received - initial
    full = change[-1]
    arrivals = rising_crossings(time, change, full / 2)
    if len(arrivals) == 0:
        raise MeasurementError("the model step never reaches half its settled value")
    window = (time >= arrivals[0] + 0.3e-9) & (time <= arrivals[0] + 5e-9)
    if time[-1] < arrivals[0] + 5e-9:
        raise MeasurementError("the model step record ends before the flatness window")
    return 100 * np.max(np.abs(change[window] - full)) / full, full


def search_codes(figures, source, names=("code0", "code1")):
    """Calibration codes as whole codes from 0 to 31, by default those of the preamp DAC's d0 and d1 searches."""
    codes = []
    for name in names:
        value = need(figures, name, source)
        if value != round(value) or not 0 <= value < CODES:
            raise MeasurementError(f"{source}: {name} = {value:g} is not a code from 0 to 31")
        codes.append(int(round(value)))
    return codes


def search_code_difference(model, transistor):
    """Largest difference between the model's codes and the transistors', in codes."""
    return max(abs(m - t) for m, t in zip(model, transistor))


def compare(args):
    transistor = read_waves(args.transistor_eye, columns=("time", "rxp", "rxn"), min_points=100)
    height, bits = record_eye(transistor["time"], transistor["rxp"] - transistor["rxn"], args.lead_in)
    model = read_waves(args.model_rx, columns=("time", "vrx"), min_points=100)
    model_height, _ = record_eye(model["time"], model["vrx"], args.model_lead_in)
    errors, decisions = model_errors(args.model_bits)
    figures = {"transistor_eye_mv": height * 1e3, "transistor_bits": bits,
               "eye_mv": model_height * 1e3,
               "eye_error_pct": 100 * abs(model_height - height) / height,
               "errors": errors, "bits": decisions}
    if args.model_link_log:
        model_run = read_figures(args.model_link_log)
        transistor_run = read_figures(args.transistor_log)
        model_codes = search_codes(model_run, args.model_link_log)
        transistor_codes = search_codes(transistor_run, args.transistor_log)
        model_trims = search_codes(model_run, args.model_link_log, ("strim0", "strim1"))
        transistor_trims = search_codes(transistor_run, args.transistor_log, ("strim0", "strim1"))
        figures.update({"transistor_code0": transistor_codes[0], "transistor_code1": transistor_codes[1],
                        "search_code_diff": search_code_difference(model_codes, transistor_codes),
                        "transistor_strim0": transistor_trims[0], "transistor_strim1": transistor_trims[1],
                        "strim_code_diff": search_code_difference(model_trims, transistor_trims),
                        "transistor_cal_fail": need(transistor_run, "cal_fail", args.transistor_log)})
    if args.model_step:
        step = read_waves(args.model_step, columns=("time", "vrx"), min_points=100)
        flatness, full = step_flatness(step["time"], step["vrx"], args.step_time_ns * 1e-9)
        figures.update({"step_flat_err_pct": flatness, "step_mv": full * 1e3})
    return figures


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="butterm.model_bench")
    commands = parser.add_subparsers(dest="command", required=True)

    params = commands.add_parser("params", help="write the model's parameters from the block runs")
    params.add_argument("--step-log", required=True)
    params.add_argument("--steps", nargs=3, required=True, help="trimmed step, code 0, code 31")
    params.add_argument("--matched-step", required=True, help="the step into a Z0-matched termination")
    params.add_argument("--matched-log", required=True)
    params.add_argument("--rx-log", required=True)
    params.add_argument("--thresholds", required=True)
    params.add_argument("--preamp-log", required=True)
    params.add_argument("--sampler-logs", nargs=2, required=True, help="at 10 mV and at 40 mV")
    params.add_argument("--noise-log", required=True, help="the noise deck's estimate")
    params.add_argument("--sampler-trim-log", required=True, help="the sampler trim deck's thresholds")
    params.add_argument("--vdd", type=float, required=True)
    params.add_argument("--vtx", type=float, required=True)
    params.add_argument("--clkphase-ns", type=float, required=True)
    params.add_argument("--out", required=True)

    figures = commands.add_parser("compare", help="model against transistors")
    figures.add_argument("--transistor-eye", required=True)
    figures.add_argument("--lead-in", type=int, default=16)
    figures.add_argument("--model-rx", required=True)
    figures.add_argument("--model-bits", required=True)
    figures.add_argument("--model-lead-in", type=int, required=True)
    figures.add_argument("--model-link-log", help="the model's link run, with its search codes")
    figures.add_argument("--transistor-log", help="the transistor eye run, with its search codes")
    figures.add_argument("--model-step")
    figures.add_argument("--step-time-ns", type=float, default=50.5)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    if args.command == "compare" and bool(args.model_link_log) != bool(args.transistor_log):
        print("model_bench: --model-link-log and --transistor-log go together", file=sys.stderr)
        return 2
    try:
        if args.command == "params":
            values = parameters(args)
            with open(args.out, "w") as handle:
                for name, value in values.items():
                    handle.write(f"{name} = {value:.6g}\n")
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
        else:
            for name, value in compare(args).items():
                print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
