"""Run a bench deck on extracted cell netlists at one signoff corner."""
import argparse
import math
import os
import re
import selectors
import subprocess
import sys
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


class Session:
    """One ngspice process in pipe mode in its own folder, given control lines and read back batch by batch.

    Every line that it prints goes to run.log, and each batch's reply is searched for faults. What the deck's
    own control block prints is the opening reply.
    """
    READY = "ovtri_session_ready"

    def __init__(self, text, run_dir, osdi, ngspice="ngspice", hang=BENCH_TIMEOUT):
        self.run_dir = Path(run_dir)
        self.log_path = prepare(text, self.run_dir, osdi)
        self.hang = hang
        self.log = self.log_path.open("w")
        try:
            self.process = subprocess.Popen([ngspice, "-p", "run.sp"], cwd=self.run_dir, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            self.log.close()
            raise BenchError(f"cannot start ngspice ({error})") from error
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.pending = b""
        try:
            self.opening = self.send([])
        except BaseException:
            self.close()
            raise

    def send(self, lines):
        """The text that ngspice prints for these control lines."""
        marker = f"{self.READY} {id(lines)}"
        try:
            self.process.stdin.write(("\n".join([*lines, f'echo "{marker}"']) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.ended(self.rest())
        reply = []
        while True:
            while b"\n" not in self.pending:
                if not self.selector.select(timeout=self.hang):
                    self.close()
                    raise BenchError(f"ngspice gave no reply in {self.hang} s, see {self.log_path}")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.ended("".join(reply))
                self.pending += chunk
            line, self.pending = self.pending.split(b"\n", 1)
            line = line.decode(errors="replace")
            if line.strip() == marker:
                break
            reply.append(line + "\n")
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        try:
            check_log(text)
        except BenchError as error:
            raise BenchError(f"{error}, see {self.log_path}") from None
        return text

    def rest(self):
        """What ngspice printed before it closed its input, up to its end or the hang limit."""
        found = self.pending
        while self.selector.select(timeout=self.hang):
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                break
            found += chunk
        return found.decode(errors="replace")

    def ended(self, reply):
        """Fail for an ngspice that stopped before its reply, with the first fault that its last words show."""
        self.log.write(reply)
        returncode = self.close()
        try:
            check_log(reply)
        except BenchError as error:
            raise BenchError(f"{error}, see {self.log_path}") from None
        if returncode:
            raise BenchError(f"ngspice exited with {returncode} before its reply, see {self.log_path}")
        raise BenchError(f"ngspice stopped before its reply, see {self.log_path}")

    def source(self, lines, name="piped.sp"):
        """Run control lines as a script beside the deck, because ngspice reads piped input one character at a
        time, at a system call each."""
        (self.run_dir / name).write_text("*ng_script\n" + lines)
        return self.send([f"source {name}"])

    def close(self):
        if self.log.closed:
            return self.process.returncode
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=self.hang)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.selector.close()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        returncode = self.close()
        if kind is None and returncode != 0:
            raise BenchError(f"ngspice exited with {returncode}, see {self.log_path}")


def converse(text, run_dir, osdi, answer, ngspice="ngspice", timeout=BENCH_TIMEOUT):
    """Run a deck, then the control lines that answer makes from what its control block printed, in one
    ngspice session, so that the models and the circuit load once. The log holds both parts."""
    (Path(run_dir) / "piped.sp").unlink(missing_ok=True)
    with Session(text, run_dir, osdi, ngspice, hang=timeout) as session:
        session.source(answer(session.opening))
    return session.log_path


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
