import math
import os
import re
import sys

# An ngspice in pipe mode for the OPL input check: the lowest held output follows a made-up sag curve of the
# input's delay after CLK's 50 % point, whose boundary is BASE + PER_IN x input slew + PER_CLOCK x CLK slew.
BASE = float(os.environ.get("CHECKS_FAKE_BASE", "30e-12"))       # s
PER_IN, PER_CLOCK = 0.1, 0.02                     # s per s
KNEE_S, KNEE = 10e-12, 0.1                # the sag's knee: KNEE_S + KNEE x the slower edge's 20 to 80 % time
CROSS_S = float(os.environ.get("CHECKS_FAKE_CROSS", "25e-12"))    # s from CLK's 50 % to the output at the floor
FLOOR = 0.7
MISSING = os.environ.get("CHECKS_FAKE_MISSING", "")

vdd = 1.2
edges = {}
values = {}


def edge(text):
    """50 % time and 20 to 80 % time of a pwl list."""
    numbers = [float(value) for value in text.split()]
    corners = list(zip(numbers[::2], numbers[1::2]))[1:]
    begin, end = corners[0][1], corners[-1][1]
    shares = [((value - begin) / (end - begin), time) for time, value in corners]

    def at(level):
        return next(t0 + (t1 - t0) * (level - s0) / (s1 - s0)
                    for (s0, t0), (s1, t1) in zip(shares, shares[1:]) if s0 < level <= s1)

    return at(0.5), at(0.8) - at(0.2)


for line in open("run.sp"):
    if match := re.fullmatch(r"\.param vdd=(\S+)\n", line):
        vdd = float(match.group(1))

for line in sys.stdin:
    line = line.strip()
    if match := re.fullmatch(r"alter @v(clk|in)\[pwl\] = \[ (.*) \]", line):
        edges[match.group(1)] = edge(match.group(2))
    elif line.startswith("meas tran m_low "):
        (clock_middle, clock_slew), (in_middle, in_slew) = edges["clk"], edges["in"]
        boundary = BASE + PER_IN * in_slew + PER_CLOCK * clock_slew
        delay = in_middle - clock_middle
        knee = KNEE_S + KNEE * max(in_slew, clock_slew)
        values["m_low"] = vdd * (FLOOR + 0.6 * math.tanh((boundary - delay) / knee))
    elif line.startswith("meas tran m_cross "):
        values["m_cross"] = edges["clk"][0] + CROSS_S
    elif match := re.fullmatch(r'echo "(\w+) = \$&(\w+)"', line):
        if match.group(1) != MISSING:
            print(f"{match.group(1)} = {values[match.group(2)]!r}", flush=True)
    elif match := re.fullmatch(r'echo "(.*)"', line):
        print(match.group(1), flush=True)
    elif line == "destroy all":
        values.clear()
    elif line == "quit":
        break
