#!/usr/bin/env python3
"""Column staircase

Writes the PWL sources of a differential input staircase for a bench:
one conversion per clock period, each step taken while CK is low.
"""
import argparse


def conversions(arguments):
    step = (arguments.stop_mv - arguments.start_mv) / (arguments.levels - 1) if arguments.levels > 1 else 0.0
    levels = [arguments.start_mv + step * index for index in range(arguments.levels)]
    levels = sorted(levels + [float(value) for value in arguments.also_mv.split(",") if value])
    inputs = [arguments.lead_mv] * arguments.lead + [levels[0]] * arguments.warmup + levels

    cm_levels = [float(value) for value in arguments.cm.split(",")] if arguments.cm else []
    if cm_levels and len(cm_levels) != len(levels):
        raise SystemExit("stair.py: --cm needs one value per level")
    commons = [cm_levels[0] if cm_levels else arguments.vcm] * (arguments.lead + arguments.warmup)
    commons += cm_levels or [arguments.vcm] * len(levels)
    return inputs, commons


def points(inputs, commons, sign, delay_ns, period_ns):
    values = [common + sign * 0.5 * vin / 1000.0 for vin, common in zip(inputs, commons)]
    return steps(values, delay_ns, period_ns)


def steps(values, delay_ns, period_ns):
    result = [f"0 {values[0]:.5f}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        # step at the CK falling edge of the conversion before
        edge = delay_ns + (index - 1) * period_ns + period_ns / 2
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
    parser.add_argument("--also-mv", type=str, default="",
                        help="comma list of levels in mV added to the even staircase, in order")
    parser.add_argument("--vcm", type=float, default=0.85)
    parser.add_argument("--cm", type=str, default="", help="comma list of common modes, one per level")
    parser.add_argument("--warmup", type=int, default=1, help="warm-up conversions at the first level")
    parser.add_argument("--lead", type=int, default=0, help="conversions at --lead-mv before the warm-up")
    parser.add_argument("--lead-mv", type=float, default=0.0, help="input of the leading conversions in mV")
    parser.add_argument("--delay-ns", type=float, default=None,
                        help="time of the first CK rising edge (default one period)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    delay_ns = arguments.period_ns if arguments.delay_ns is None else arguments.delay_ns
    inputs, commons = conversions(arguments)
    positive = points(inputs, commons, 1, delay_ns, arguments.period_ns)
    negative = points(inputs, commons, -1, delay_ns, arguments.period_ns)
    with open(arguments.out, "w") as handle:
        handle.write(f"* written by tools/stair.py: {len(inputs) - arguments.lead - arguments.warmup} levels, "
                     f"{arguments.start_mv:g} to {arguments.stop_mv:g} mV"
                     + (f", with {arguments.also_mv} mV" if arguments.also_mv else "") + "\n")
        handle.write(source("vinp", "vinp_s", positive) + "\n")
        handle.write(source("vinn", "vinn_s", negative) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
