import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FAILURE_PATTERNS = (
    re.compile(r"\bError\b"),
    re.compile(r"error:"),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"transient op failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"Unable to open input file"),
)


class SimulationError(RuntimeError):
    pass


class RawFileError(ValueError):
    pass


@dataclass
class Result:
    deck: Path
    log: Path
    outputs: list
    text: str


def _environment_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"${variable} is not set")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"${variable} names {path}, which does not exist")
    return path.resolve()


def _osdi_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("$PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / model for model in OSDI_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("missing OSDI models: " + ", ".join(missing))
    return paths


PAUSE_LINE = re.compile(r"condition met: stop\s+when time >")
PAUSE_REPORTS = (re.compile(r"^doAnalyses:"), re.compile(r"^(run )?simulation interrupted$"))


def failures(log_text, pauses=0):
    """Lines of an ngspice log that mark a failed run.

    ngspice reports a pause set by 'stop when time' as an interrupted run with a doAnalyses line
    that names a convergence failure, so the one line of each kind within four lines of each of
    the first pauses expected is not counted."""
    lines = log_text.splitlines()
    excused = set()
    met = 0
    for index, line in enumerate(lines):
        if met < pauses and PAUSE_LINE.search(line):
            met += 1
            for pattern in PAUSE_REPORTS:
                following = [later for later in range(index + 1, min(index + 5, len(lines)))
                             if pattern.search(lines[later].strip()) and later not in excused]
                excused.update(following[:1])
    return [line for index, line in enumerate(lines)
            if index not in excused and any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def fill(template, values):
    """Body of a plain deck, its title dropped and its .param lines set from values."""
    template = Path(template)
    lines = template.read_text().splitlines()
    if len(lines) < 2 or lines[0].startswith("."):
        raise ValueError(f"{template} has no title line")
    remaining = dict(values)
    body = []
    for line in lines[1:]:
        match = PARAM_LINE.match(line)
        if match and match.group(1) in remaining:
            value = remaining.pop(match.group(1))
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"parameter {match.group(1)} is not a number: {value!r}")
            if not np.isfinite(value):
                raise ValueError(f"parameter {match.group(1)} is {value}")
            line = f".param {match.group(1)}={value:.10g}"
        elif match and match.group(1) in values:
            raise ValueError(f"{template} sets {match.group(1)} twice")
        body.append(line)
    if remaining:
        raise ValueError(f"{template} has no .param line for {', '.join(sorted(remaining))}")
    return "\n".join(body) + "\n"


def write_deck(deck_body, name, workdir, includes=()):
    """Write workdir/name.sp and its .spiceinit, returning the deck path."""
    if not name or "/" in name or name.startswith("."):
        raise ValueError(f"bad deck name {name!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    body = deck_body.strip("\n")
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        body += "\n.end"
    deck = workdir / f"{name}.sp"
    extra = "".join(f'.include "{Path(path).resolve()}"\n' for path in includes)
    deck.write_text(f"lindrel {name}\n"
                    f'.include "{header}"\n'
                    f'.include "{netlist}"\n'
                    f"{extra}{body}\n")

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi '{path}'" for path in _osdi_paths()]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    return deck


def run(deck_body, name, workdir, timeout=None, expect=None, includes=(), pauses=0):
    """Run one ngspice deck in workdir and check that it finished, after pauses pauses."""
    workdir = Path(workdir)
    deck = write_deck(deck_body, name, workdir, includes)
    log = workdir / f"{name}.log"
    if expect is None:
        expect = [f"{name}.raw"]
    elif isinstance(expect, (str, os.PathLike)):
        expect = [expect]
    outputs = [workdir / item for item in expect]

    # old outputs are removed first to avoid a stale raw file passing for this run
    for path in outputs:
        path.unlink(missing_ok=True)

    try:
        # line-buffered, because a fully buffered stdout split an echoed figure around a note that
        # ngspice wrote to stderr, and the figure was then not found in the log
        with open(log, "w") as stream:
            process = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=workdir,
                                     stdin=subprocess.DEVNULL, stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {timeout} s (log {log})") from None

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice returned {process.returncode} for {deck} (log {log})")
    bad = failures(text, pauses)
    if bad:
        shown = "\n  ".join(bad[:8])
        raise SimulationError(f"ngspice failed on {deck} (log {log}):\n  {shown}")
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        raise SimulationError(f"{deck} wrote no {', '.join(missing)} (log {log})")
    return Result(deck, log, outputs, text)


def read_raw(path, complex_data=False, voltages_only=False):
    """Vectors of a binary ngspice raw file, by lower-case name (complex for an ac run).

    An operating point written with all its vectors repeats the branch current name of every
    XSPICE output, so voltages_only keeps the node voltages and leaves the currents out."""
    path = Path(path)
    content = path.read_bytes()
    marker = b"Binary:\n"
    split = content.find(marker)
    if split < 0:
        if b"\nValues:" in content:
            raise RawFileError(f"{path} is an ASCII raw file, write it with filetype=binary")
        raise RawFileError(f"{path} has no Binary: line")
    header = content[:split].decode("latin-1").splitlines()
    data = content[split + len(marker):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line[:1].isspace() and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError(f"{path}: cannot parse variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: cannot parse header line {line!r}")
        in_variables = key == "Variables"
        fields[key] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no {key}: line")
    flags = fields["Flags"].lower().split()
    if complex_data and "complex" not in flags:
        raise RawFileError(f"{path} holds no complex data")
    if not complex_data and "complex" in flags:
        raise RawFileError(f"{path} holds complex data, which is not read here")
    if not complex_data and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {fields['Flags']!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if count != len(names) or count < 1:
        raise RawFileError(f"{path}: {count} variables declared, {len(names)} listed")
    kept = [index for index, name in enumerate(names)
            if not voltages_only or name.startswith("v(")]
    if len(set(names[index] for index in kept)) != len(kept):
        raise RawFileError(f"{path}: repeated vector names")
    if points < 1:
        raise RawFileError(f"{path} holds no points")

    width = 16 if complex_data else 8
    size = count * points * width
    if len(data) < size:
        raise RawFileError(f"{path} is truncated ({len(data)} of {size} data bytes)")
    if len(data) > size:
        raise RawFileError(f"{path} has {len(data) - size} bytes past its plot")
    values = np.frombuffer(data, dtype="<c16" if complex_data else "<f8").reshape(points, count)
    return {names[index]: values[:, index].copy() for index in kept}
