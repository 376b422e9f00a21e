import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import MeasurementError, SimulationError, ToolError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(?:\w+\.)?([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$")
POINT_LINE = re.compile(r"^POINT\s+(\S+)\s*$")
BENCH_LINE = re.compile(r"^BENCH\s+(\S+)\s*$")
END_LINE = re.compile(r"^END\s*$")
# Lines before the first bench belong to loading the models and the netlist
SETUP = "setup"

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
class Section:
    name: str
    points: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)


@dataclass
class Session:
    deck: Path
    log: Path
    sections: dict = field(default_factory=dict)
    finished: bool = False
    status: int = 0
    peak_memory_kb: int = 0
    seconds: float = 0.0

    def first_error(self):
        for section in self.sections.values():
            if section.errors:
                return section, section.errors[0]
        return None

    def bench(self, name):
        setup = self.sections.get(SETUP)
        if setup is not None and setup.errors:
            number, line = setup.errors[0]
            raise SimulationError(f"{self.deck}: ngspice failed before the first bench, line {number}: {line} (see {self.log})")
        section = self.sections.get(name)
        if section is not None and section.errors:
            number, line = section.errors[0]
            raise SimulationError(f"{self.deck}: bench {name} failed, ngspice line {number}: {line} (see {self.log})")
        if self.status != 0:
            found = self.first_error()
            said = f"bench {found[0].name}, line {found[1][0]}: {found[1][1]}" if found else "no error line"
            raise SimulationError(f"{self.deck}: ngspice exited with {self.status}, {said} (see {self.log})")
        if section is None:
            raise MeasurementError(f"{self.deck}: bench {name} printed nothing (see {self.log})")
        if not self.finished:
            raise SimulationError(f"{self.deck}: the session did not finish (see {self.log})")
        return section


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
    session = parse(log.read_text(errors="replace"), deck)
    session.log = log
    session.status = process.returncode
    session.peak_memory_kb = usage.ru_maxrss
    session.seconds = time.monotonic() - started
    return session


def end_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def parse(text, source="ngspice output"):
    session = Session(deck=Path(str(source)), log=Path(str(source)))
    section = session.sections.setdefault(SETUP, Section(SETUP))
    current = None
    # Only lines between POINT and END count, because a .measure also prints "name = value" and may
    # fall between points.
    for number, line in enumerate(text.splitlines(), 1):
        if not any(pattern.search(line) for pattern in HARMLESS) and any(pattern.search(line) for pattern in ERROR_PATTERNS):
            section.errors.append((number, line.strip()))
            continue
        match = BENCH_LINE.match(line)
        if match:
            if current is not None:
                raise MeasurementError(f"{source}: point {current} has no END line")
            if match.group(1) in session.sections:
                raise MeasurementError(f"{source}: bench {match.group(1)} printed twice")
            section = session.sections.setdefault(match.group(1), Section(match.group(1)))
            continue
        match = POINT_LINE.match(line)
        if match:
            if current is not None:
                raise MeasurementError(f"{source}: point {current} has no END line")
            if section.name == SETUP:
                raise MeasurementError(f"{source}: point {match.group(1)} outside a bench")
            current = match.group(1)
            if current in section.points:
                raise MeasurementError(f"{source}: point {current} printed twice in bench {section.name}")
            section.points[current] = {}
            continue
        if END_LINE.match(line):
            if current is None:
                raise MeasurementError(f"{source}: END line outside a point")
            current = None
            continue
        match = VALUE_LINE.match(line)
        if match and current is not None:
            name = match.group(1)
            if name in section.points[current]:
                raise MeasurementError(f"{source}: point {current} prints {name} twice")
            section.points[current][name] = float(match.group(2))
    if current is not None:
        raise MeasurementError(f"{source}: point {current} has no END line")
    session.finished = bool(re.search(r"ngspice-\d+\s+done", text))
    return session


def require(section, keys, names, source):
    values = {}
    for key in keys:
        if key not in section.points:
            raise MeasurementError(f"{source}: bench {section.name} has no output for point {key}")
        point = section.points[key]
        for name in names:
            if name not in point:
                raise MeasurementError(f"{source}: bench {section.name} point {key} lacks {name}")
        values[key] = {name: point[name] for name in names}
    extra = set(section.points) - set(keys)
    if extra:
        raise MeasurementError(f"{source}: bench {section.name} has unexpected points {sorted(extra)[:3]}")
    return values
