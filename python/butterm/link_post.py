import argparse
import os
import sys

import numpy as np

from butterm import MeasurementError
from butterm.bits import (clock_period, count_errors, falling_crossings, interleave,
                          logic_levels, rising_crossings, shifted_pattern)
from butterm.eye import eye_height, fold, pattern_shift
from butterm.prbs import prbs7
from butterm.waves import read_waves

# d0 is read just before the next clk rising edge, where the SR latch has long
# settled and the next decision has not yet started to move it. d1 is read half
# a clock period later, just before the next clkb rising edge.
READ_DELAY = 0.95
PHASES = 100
MIN_POINTS = 100
PERIOD_TOLERANCE = 0.01


def calibration_end(time, cal_done, vdd):
    rises = rising_crossings(time, cal_done, vdd / 2)
    if len(rises) == 0:
        raise MeasurementError("cal_done never rises")
    end = rises[-1]
    if np.any(falling_crossings(time, cal_done, vdd / 2) > end):
        raise MeasurementError("cal_done falls after it has risen")
    return end


def decisions(waves, rate_gbps, vdd, calibrated):
    """Sampled bits in time order with the instant at which each was decided."""
    time = waves["time"]
    edges = rising_crossings(time, waves["clk"], vdd / 2)
    edges = edges[edges > calibrated]
    period = clock_period(edges)
    expected = 2e-9 / rate_gbps
    if abs(period - expected) > PERIOD_TOLERANCE * expected:
        raise MeasurementError(f"clk period is {period * 1e9:.4g} ns, "
                               f"{expected * 1e9:.4g} ns expected at {rate_gbps:g} Gb/s")

    edges = edges[edges + (READ_DELAY + 0.5) * period <= time[-1]]
    first = logic_levels(time, waves["d0"], edges + READ_DELAY * period, vdd)
    second = logic_levels(time, waves["d1"], edges + (READ_DELAY + 0.5) * period, vdd)
    return interleave(first, second), interleave(edges, edges + period / 2)


def clock_to_output(waves, vdd, calibrated):
    """Shortest and longest delay from a sampling edge to the change of its output."""
    time = waves["time"]
    sampling = {"d0": rising_crossings(time, waves["clk"], vdd / 2),
                "d1": falling_crossings(time, waves["clk"], vdd / 2)}
    delays = []
    for name, edges in sampling.items():
        values = waves[name]
        changes = np.sort(np.concatenate((rising_crossings(time, values, vdd / 2),
                                          falling_crossings(time, values, vdd / 2))))
        changes = changes[changes > calibrated]
        index = np.searchsorted(edges, changes) - 1
        delays.append(changes[index >= 0] - edges[index[index >= 0]])
    delays = np.concatenate(delays)
    if len(delays) == 0:
        raise MeasurementError("no sampler output changes after calibration")
    return float(delays.min()), float(delays.max())


def measure(waves, rate_gbps, vdd, lead_in=16, min_bits=254, first_edge=0.5e-9):
    """Error count and vertical eye of a link record, as figures to print."""
    pattern = prbs7()
    bit_period = 1e-9 / rate_gbps

    # ERRORS
    calibrated = calibration_end(waves["time"], waves["cal_done"], vdd)
    stream, decided = decisions(waves, rate_gbps, vdd, calibrated)
    stream, decided = stream[lead_in:], decided[lead_in:]
    if len(stream) < min_bits:
        raise MeasurementError(f"{len(stream)} bits checked, at least {min_bits} needed")
    errors, _ = count_errors(stream, pattern)

    # EYE
    # The slots follow the source's bit grid. The analog latency is found apart
    # from the sampled one because the preamp and samplers add their own delay.
    start = decided[0] - bit_period / 2
    stop = min(decided[-1] + bit_period / 2, waves["time"][-1])
    first_slot = int(np.ceil((start - first_edge) / bit_period))
    last_slot = int(np.floor((stop - first_edge) / bit_period)) - 1
    folded = fold(waves["time"], waves["rxp"] - waves["rxn"],
                  first_edge + first_slot * bit_period, bit_period,
                  last_slot - first_slot + 1, PHASES)
    shift = pattern_shift(folded, pattern)
    height, _ = eye_height(folded, shifted_pattern(pattern, len(folded), shift))

    # SAMPLER OUTPUTS
    # how far d0 and d1 swing beyond the rails, which a logic input must not see
    fastest, slowest = clock_to_output(waves, vdd, calibrated)
    after = waves["time"] > calibrated
    outputs = np.concatenate((waves["d0"][after], waves["d1"][after]))
    excursion = max(outputs.max() - vdd, -outputs.min(), 0.0)

    return {"errors": errors, "eye_mv": height * 1e3, "bits": len(stream),
            "clk_q_min_ps": fastest * 1e12, "clk_q_max_ps": slowest * 1e12,
            "rail_excursion_mv": excursion * 1e3}


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="butterm.link_post")
    parser.add_argument("record", help="wrdata file of the link bench")
    parser.add_argument("--rate-gbps", type=float, required=True)
    parser.add_argument("--vdd", type=float, help="supply in V, default SIGNOFF_VDD")
    parser.add_argument("--lead-in", type=int, default=16, help="bits skipped after calibration")
    parser.add_argument("--min-bits", type=int, default=254)
    parser.add_argument("--first-edge-ns", type=float, default=0.5)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        vdd = args.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasurementError("no supply given: pass --vdd or set SIGNOFF_VDD")
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except ValueError:
                raise MeasurementError("SIGNOFF_VDD is not a number") from None
        if not vdd > 0 or not args.rate_gbps > 0 or args.lead_in < 0:
            raise MeasurementError("supply and rate must be positive, lead-in not negative")

        waves = read_waves(args.record, min_points=MIN_POINTS)
        figures = measure(waves, args.rate_gbps, vdd, args.lead_in, args.min_bits,
                          args.first_edge_ns * 1e-9)
    except MeasurementError as error:
        print(f"link_post: {error}", file=sys.stderr)
        return 1

    print(f"errors = {figures['errors']}")
    print(f"eye_mv = {figures['eye_mv']:.3f}")
    print(f"bits = {figures['bits']}")
    print(f"clk_q_min_ps = {figures['clk_q_min_ps']:.1f}")
    print(f"clk_q_max_ps = {figures['clk_q_max_ps']:.1f}")
    print(f"rail_excursion_mv = {figures['rail_excursion_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
