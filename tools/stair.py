#!/usr/bin/env python3
"""Column staircase

Writes the PWL sources of a differential input staircase for a bench:
one level per clock period, each step taken while CK is low.
"""
import argparse


def points(levels, start_mv, stop_mv, sign, vcm, period_ns, step_ns, cm_levels):
    step = (stop_mv - start_mv) / (levels - 1) if levels > 1 else 0.0
    values = []
    for index in range(levels):
        common = cm_levels[index] if cm_levels else vcm
        values.append(common + sign * 0.5 * (start_mv + step * index) / 1000.0)
    result = [f"0 {values[0]:.5f}"]
    for index in range(1, levels):
        edge = step_ns + period_ns * index
        result.append(f"{edge:.3f}n {values[index - 1]:.5f}")
        result.append(f"{edge + 0.1:.3f}n {values[index]:.5f}")
    return result


def source(name, node, pairs):
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=int, required=True)
    parser.add_argument("--start-mv", type=float, required=True)
    parser.add_argument("--stop-mv", type=float, required=True)
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--vcm", type=float, default=0.85)
    parser.add_argument("--cm", type=str, default="", help="comma list of common modes, one per level")
    parser.add_argument("--warmup", type=int, default=1, help="warm-up conversions at the first level")
    parser.add_argument("--delay-ns", type=float, default=None,
                        help="time of the first CK rising edge (default one period)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    cm_levels = [float(value) for value in arguments.cm.split(",")] if arguments.cm else []
    if cm_levels and len(cm_levels) != arguments.levels:
        parser.error("--cm needs one value per level")

    # the first CK periods are warm-up conversions at level 0; each step falls at a CK falling edge
    delay_ns = arguments.period_ns if arguments.delay_ns is None else arguments.delay_ns
    offset_ns = delay_ns + (arguments.warmup - 0.5) * arguments.period_ns
    positive = points(arguments.levels, arguments.start_mv, arguments.stop_mv, 1, arguments.vcm,
                      arguments.period_ns, offset_ns, cm_levels)
    negative = points(arguments.levels, arguments.start_mv, arguments.stop_mv, -1, arguments.vcm,
                      arguments.period_ns, offset_ns, cm_levels)
    with open(arguments.out, "w") as handle:
        handle.write(f"* written by tools/stair.py: {arguments.levels} levels, "
                     f"{arguments.start_mv:g} to {arguments.stop_mv:g} mV\n")
        handle.write(source("vinp", "vinp_s", positive) + "\n")
        handle.write(source("vinn", "vinn_s", negative) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
