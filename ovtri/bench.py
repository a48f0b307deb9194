"""Run a bench deck on extracted cell netlists at one signoff corner."""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ovtri.limits.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BENCH_TIMEOUT = 300
READY = "ngspice ready for the piped lines"    # echoed by a deck that converse runs

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# ngspice often exits 0 after these, so the log is searched as well
FAULTS = (
    re.compile(r"^\s*(error|fatal)\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"\bfatal error\b", re.IGNORECASE),
    re.compile(r"instance line, ignored", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# CORNERS

def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read corners from {limits} ({error})") from error
    if data.get("kit") != KIT:
        raise BenchError(f"unknown kit '{data.get('kit')}' in {limits}: benches run on {KIT} only")
    table = {}
    for row in data.get("corner", []):
        try:
            corner = Corner(str(row["name"]), row["process"], float(row["vdd"]), float(row["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"garbled corner row {row} in {limits}") from error
        if corner.process not in PROCESSES:
            raise BenchError(f"corner {corner.name}: process '{corner.process}' is not one of {PROCESSES}")
        if corner.name in table:
            raise BenchError(f"corner {corner.name} is given twice in {limits}")
        table[corner.name] = corner
    if not table:
        raise BenchError(f"{limits} names no corner")
    return table


def corner_by_name(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise BenchError(f"unknown corner '{name}': {limits} has {', '.join(table)}")
    return table[name]


# KIT FILES

def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    models = kit / MODELS
    if not models.is_file():
        raise BenchError(f"model file of kit {KIT} not found at {models}")
    osdi = [kit / "libs.tech/ngspice/osdi" / name for name in OSDI]
    for path in osdi:
        if not path.is_file():
            raise BenchError(f"OSDI model of kit {KIT} not found at {path}")
    return models, osdi


# RUN DECK

def header(corner, models):
    return [
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option seed=1",
    ]


def run_text(deck, netlists, corner, models):
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck {deck} not found")
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"deck {deck} is empty")
    head = [lines[0], *header(corner, models)]
    for netlist in netlists:
        path = Path(netlist).resolve()
        if not path.is_file():
            raise BenchError(f"netlist {netlist} not found")
        head.append(f".include {path}")
    return "\n".join(head + lines[1:]) + "\n"


def check_log(log):
    for line in log.splitlines():
        if any(fault.search(line) for fault in FAULTS):
            raise BenchError(f"ngspice reported an error: {line.strip()}")


def figures(log, names=None, noun="figure", error=BenchError):
    """Numbers printed as "name = value"; with names, exactly those, each once, and no others read."""
    check_log(log)
    wanted = None if names is None else set(names)
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or (wanted is not None and match.group(1) not in wanted):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise error(f"{noun} {name} is not a number: '{line.strip()}'")
        if name in found:
            raise error(f"{noun} {name} is printed twice")
        found[name] = value
    if names is not None:
        missing = [name for name in names if name not in found]
        if missing:
            raise error(f"{noun} {missing[0]} is missing from the log ({len(missing)} missing)")
    if not found:
        raise error("the run printed no figure")
    return found


def prepare(text, run_dir, osdi):
    """Run folder with the deck and its .spiceinit, and the path of its log, which no earlier run left."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log_path = run_dir / "run.log"
    log_path.unlink(missing_ok=True)
    init = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (run_dir / ".spiceinit").write_text("\n".join(init) + "\n")
    (run_dir / "run.sp").write_text(text)
    return log_path


def simulate(text, run_dir, osdi, ngspice="ngspice", timeout=BENCH_TIMEOUT):
    """Run one deck in batch in its own folder and return the path of its log."""
    run_dir = Path(run_dir)
    log_path = prepare(text, run_dir, osdi)

    try:
        with log_path.open("w") as log:
            result = subprocess.run([ngspice, "-b", "run.sp"], cwd=run_dir, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start ngspice ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {timeout} s, see {log_path}") from error
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    return log_path


def converse(text, run_dir, osdi, answer, ngspice="ngspice", timeout=BENCH_TIMEOUT):
    """Run a deck, then the control lines that answer makes from its log, in one ngspice process.

    The deck's control block must end by echoing READY. ngspice then waits in pipe mode and sources the lines
    as a control script (piped.sp beside the deck), so the models and the circuit load once. The log holds both
    parts.
    """
    run_dir = Path(run_dir)
    log_path = prepare(text, run_dir, osdi)
    (run_dir / "piped.sp").unlink(missing_ok=True)
    try:
        process = subprocess.Popen([ngspice, "-p", "run.sp"], cwd=run_dir, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start ngspice ({error})") from error
    late = []

    def stop():
        late.append(True)
        process.kill()

    timer = threading.Timer(timeout, stop)
    timer.start()
    first = []
    try:
        # unbuffered lines, so that nothing ngspice prints after READY is read ahead and lost to communicate
        for line in iter(process.stdout.readline, b""):
            first.append(line)
            if line.rstrip(b"\r\n") == READY.encode():
                break
        else:
            process.wait()
            log_path.write_bytes(b"".join(first))
            if late:
                raise BenchError(f"ngspice ran past {timeout} s, see {log_path}")
            try:
                check_log(log_path.read_text(errors="replace"))
            except BenchError as error:
                raise BenchError(f"{error}, see {log_path}") from error
            if process.returncode != 0:
                raise BenchError(f"ngspice exited with {process.returncode}, see {log_path}")
            raise BenchError(f"ngspice ended before its deck did, see {log_path}")
        try:
            lines = answer(b"".join(first).decode(errors="replace"))
        except BaseException:
            process.kill()
            process.wait()
            log_path.write_bytes(b"".join(first))
            raise
        # a script file, because ngspice reads its piped input one character at a time, at a system call each
        (run_dir / "piped.sp").write_text("*ng_script\n" + lines)
        rest, _ = process.communicate(b"source piped.sp\nquit\n")
    finally:
        timer.cancel()
    log_path.write_bytes(b"".join(first) + rest)
    if late:
        raise BenchError(f"ngspice ran past {timeout} s, see {log_path}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log_path}")
    return log_path


def run(deck, netlists, corner, run_dir, limits=LIMITS, ngspice="ngspice", timeout=BENCH_TIMEOUT):
    chosen = corner_by_name(corner, limits)
    models, osdi = kit_files()
    text = run_text(deck, netlists, chosen, models)
    log_path = simulate(text, run_dir, osdi, ngspice, timeout)
    try:
        return figures(log_path.read_text())
    except BenchError as error:
        raise BenchError(f"{error}, see {log_path}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.bench", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True)
    args = parser.parse_args(argv)
    try:
        found = run(args.deck, args.netlist, args.corner, args.run)
    except BenchError as error:
        print(f"ovtri.bench: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
