import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError, SimulationError, ToolError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(?:\w+\.)?([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$")
POINT_LINE = re.compile(r"^POINT\s+(\S+)\s*$")
END_LINE = re.compile(r"^END\s*$")

# Lines that void a session. ngspice keeps going after most of them, so the log is the only record.
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfailed!?", re.IGNORECASE),
    re.compile(r"checkvalid"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"unknown (?:subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"=\s*[-+]?(?:nan|inf)\b", re.IGNORECASE),
]

# Lines that mention those words without being faults
HARMLESS = [
    re.compile(r"^\s*Note: .*No compatibility mode selected", re.IGNORECASE),
]


@dataclass
class Session:
    deck: Path
    log: Path
    points: dict = field(default_factory=dict)
    peak_memory_kb: int = 0
    seconds: float = 0.0


def ngspice_binary():
    found = shutil.which("ngspice")
    if not found:
        raise ToolError("ngspice is not on PATH; install it (the apt package ngspice) and run again, "
                        "nothing was changed")
    return found


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ)
    # A user's .spiceinit would change the simulator's behaviour, so HOME points at the run folder
    env["HOME"] = str(folder.resolve())
    env["OMP_NUM_THREADS"] = "1"
    binary = ngspice_binary()
    started = time.monotonic()
    with open(log, "w") as handle:
        # ngspice gets a process group of its own, so that an interrupt or SIGTERM here can end it and
        # whatever it started, rather than leave it running after we exit.
        process = subprocess.Popen(
            [binary, "-b", deck.name],
            cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True,
        )
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            end_group(process)
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        found = first_error(text)
        said = f"line {found[0]}: {found[1]}" if found else "no error line"
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}, {said} (see {log})")
    session = parse(text, deck)
    session.log = log
    session.peak_memory_kb = usage.ru_maxrss
    session.seconds = time.monotonic() - started
    return session


def end_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def first_error(text):
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in HARMLESS):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            return number, line.strip()
    return None


def check_errors(text, source):
    found = first_error(text)
    if found:
        raise SimulationError(f"{source}: ngspice line {found[0]}: {found[1]}")


def parse(text, source="ngspice output"):
    check_errors(text, source)
    if not re.search(r"ngspice-\d+\s+done", text):
        raise SimulationError(f"{source}: the session did not finish")
    session = Session(deck=Path(str(source)), log=Path(str(source)))
    current = None
    # Only lines between POINT and END count, because a .measure also prints "name = value" and may
    # fall between points.
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if match:
            if current is not None:
                raise MeasurementError(f"{source}: point {current} has no END line")
            current = match.group(1)
            if current in session.points:
                raise MeasurementError(f"{source}: point {current} printed twice")
            session.points[current] = {}
            continue
        if END_LINE.match(line):
            if current is None:
                raise MeasurementError(f"{source}: END line outside a point")
            current = None
            continue
        match = VALUE_LINE.match(line)
        if match and current is not None:
            name = match.group(1)
            if name in session.points[current]:
                raise MeasurementError(f"{source}: point {current} prints {name} twice")
            session.points[current][name] = float(match.group(2))
    if current is not None:
        raise MeasurementError(f"{source}: point {current} has no END line")
    return session


def require(session, keys, names, source):
    values = {}
    for key in keys:
        if key not in session.points:
            raise MeasurementError(f"{source}: no output for point {key}")
        point = session.points[key]
        for name in names:
            if name not in point:
                raise MeasurementError(f"{source}: point {key} lacks {name}")
        values[key] = {name: point[name] for name in names}
    extra = set(session.points) - set(keys)
    if extra:
        raise MeasurementError(f"{source}: unexpected points {sorted(extra)[:3]}")
    return values
