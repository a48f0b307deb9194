import itertools
import json
import os
import re
import sys
from pathlib import Path

# delay of a run: base + per_pf x load + per_ns x input slew, by output edge and side levels
DELAYS = json.loads(os.environ.get("CHAR_FAKE_DELAYS", "{}"))
DEFAULT_DELAY = (25e-12, 0.0, 0.0)
SLEW = (10e-12, 300e-12, 20e-12)   # output slew, in the same form
SUPPLY = -2e-15                    # C, from VDD
LOAD = 1.5e-15                     # C, into the load, of either sign
INPUT = 3e-15                      # C, from the input source
LEAK = -1e-6                       # A, from VDD at the start
LEAKAGE = 1e-11                    # W, of leakage state 0, and one more for each further state

vdd = None
rising = None
slew_ns = load_pf = 0.0
output = None
sides = []


def commands(lines):
    """Lines of the deck and of the input, with every sourced script in its place."""
    for line in lines:
        if match := re.fullmatch(r"source (\S+)", line):
            yield from commands(Path(match.group(1)).read_text().splitlines())
        else:
            yield line


# in pipe mode (-p) the lines that follow the deck come from the input, once the deck has echoed its last line
piped = (line.rstrip("\n") for line in sys.stdin) if "-p" in sys.argv else ()
for line in commands(itertools.chain(Path("run.sp").read_text().splitlines(), piped)):
    if match := re.fullmatch(r'echo "([^=$]*)"', line):
        print(match.group(1), flush=True)
    elif line == "quit":
        break
    elif match := re.fullmatch(r"\.param vdd=(\S+)", line):
        vdd = float(match.group(1))
    elif match := re.fullmatch(r"alter @vin\[pwl\] = \[ (.*) \]", line):
        values = [float(value) for value in match.group(1).split()]
        corners = list(zip(values[::2], values[1::2]))
        begin, end = corners[0][1], corners[-1][1]
        rising = end > begin
        shares = [((value - begin) / (end - begin), time) for time, value in corners]
        crossings = [next(t0 + (t1 - t0) * (level - s0) / (s1 - s0)
                          for (s0, t0), (s1, t1) in zip(shares, shares[1:]) if s0 < level <= s1)
                     for level in (0.2, 0.8)]
        slew_ns = (crossings[1] - crossings[0]) * 1e9
        sides = []
    elif match := re.fullmatch(r"alter cl (\S+)", line):
        load_pf = float(match.group(1)) * 1e12
    elif match := re.fullmatch(r"alter v(\w+) (\S+)", line):
        sides.append("1" if float(match.group(2)) > 0 else "0")
    elif match := re.fullmatch(r"meas tran m_delay .* targ v\(y\) val=\S+ (rise|fall)=1", line):
        output = match.group(1)
    elif match := re.fullmatch(r'echo "(\w+) = \$&\w+"', line):
        name = match.group(1)
        if leak := re.fullmatch(r"leak(\d+)_p", name):
            print(f"{name} = {LEAKAGE * (1 + int(leak.group(1)))!r}")
            continue
        base, per_pf, per_ns = DELAYS.get(output, {}).get("".join(sides), DEFAULT_DELAY)
        up = output == "rise"
        values = {
            "delay": base + per_pf * load_pf + per_ns * slew_ns,
            "slew": SLEW[0] + SLEW[1] * load_pf + SLEW[2] * slew_ns,
            "supply": SUPPLY,
            "load": LOAD if up else -LOAD,
            "input": -INPUT if rising else INPUT,
            "end": vdd if up else 0.0,
            "leak": LEAK,
            "start": 0.0 if up else vdd,
        }
        print(f"{name} = {values[name.rsplit('_', 1)[1]]!r}")
