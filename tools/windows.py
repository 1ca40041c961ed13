#!/usr/bin/env python3
"""Pulse pairs for the TDC bench

Writes the PWL sources that drive the two pulse inverters of benches/tdc.sp, one pulse pair per
clock period: a long conversion for the stage delay, a set of leading and trailing window pairs
for the code, then a sweep of a single leading window for the counting error.
"""
import argparse

from stair import source

# leading and trailing windows in ps, same and opposite signs
PAIRS = [
    (0, 0), (20, 20), (-60, -100), (150, -40), (-150, 40), (200, 200), (-200, -200), (300, -100),
    (400, -380),
]

EDGE_PS = 40


def pulse_edges(start_ns, lead_ps, trail_ps, lead_at_ps):
    # The P pulse is lead + trail wider than the N pulse, centred on the nominal edges.
    # Falling edges are written as an offset from the deck's pulse_width parameter.
    rise_p = lead_at_ps - lead_ps / 2
    rise_n = lead_at_ps + lead_ps / 2
    fall_p = lead_at_ps + trail_ps / 2
    fall_n = lead_at_ps - trail_ps / 2
    return [((start_ns * 1e3 + rise, False), (start_ns * 1e3 + fall, True))
            for rise, fall in ((rise_p, fall_p), (rise_n, fall_n))]


def instant(time_ps, widened):
    return f"{{{time_ps:.3f}p+pulse_width}}" if widened else f"{time_ps:.3f}p"


def pwl(name, node, pulses):
    # The source drives an inverter, so it sits high and falls for each pulse.
    points = ["0 {vdd}"]
    for (rise, rise_wide), (fall, fall_wide) in pulses:
        points += [f"{instant(rise - EDGE_PS / 2, rise_wide)} {{vdd}}", f"{instant(rise + EDGE_PS / 2, rise_wide)} 0",
                   f"{instant(fall - EDGE_PS / 2, fall_wide)} 0", f"{instant(fall + EDGE_PS / 2, fall_wide)} {{vdd}}"]
    return source(name, node, points)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first-ns", type=float, default=2.0, help="first CK_IN rising edge")
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--lead-at-ps", type=float, default=1300.0, help="nominal leading edges after CK_IN rises")
    parser.add_argument("--sweep-stop-ps", type=float, default=200.0)
    parser.add_argument("--sweep-step-ps", type=float, default=8.0)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    # Run the stage delay conversion first: a 1.5 ns leading and a 0.5 ns trailing window.
    start = arguments.first_ns
    conversions = [[((start * 1e3 + 1000, False), (start * 1e3 + 3500, False)),
                    ((start * 1e3 + 2500, False), (start * 1e3 + 3000, False))]]

    # Add the window pairs and the sweep
    sweep = []
    window = 0.0
    while window <= arguments.sweep_stop_ps + 1e-9:
        sweep.append((window, 0.0))
        window += arguments.sweep_step_ps
    for index, (lead, trail) in enumerate(PAIRS + sweep, 1):
        conversion_start = arguments.first_ns + index * arguments.period_ns
        conversions.append(pulse_edges(conversion_start, lead, trail, arguments.lead_at_ps))

    stop_ns = arguments.first_ns + (len(conversions) + 0.8) * arguments.period_ns
    with open(arguments.out, "w") as handle:
        handle.write(f"* written by tools/windows.py: 1 stage delay conversion, {len(PAIRS)} window pairs,"
                     f" {len(sweep)} sweep windows\n")
        handle.write(f".csparam tdc_stop={stop_ns:g}n\n")
        handle.write(pwl("vpp", "pp_s", [pulses[0] for pulses in conversions]) + "\n")
        handle.write(pwl("vpn", "pn_s", [pulses[1] for pulses in conversions]) + "\n")
    print(f"wrote {arguments.out}: {len(conversions)} conversions, code levels {len(PAIRS)}, sweep levels {len(sweep)}")


if __name__ == "__main__":
    main()
