import re
from pathlib import Path

import numpy as np

STATUS = re.compile(r"^# exit status (-?\d+) after (\d+) s$")
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([a-z0-9_, ]+); runs in ")
EXTRACTED = re.compile(r"^Not a sign-off\. Extracted netlists; runs in ")
SWEEP_HEADER = "lo_pin_mv,gain_db"


class RunFileError(ValueError):
    """A recorded run, or a table taken from one, that cannot be read as its format says."""


class RunFile:
    """A file written by tools/record: the command, what it printed, and its exit status."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(encoding="utf-8")
        except OSError as error:
            raise RunFileError(f"{self.path}: cannot be read ({error.strerror or error})") from error
        except UnicodeDecodeError as error:
            raise RunFileError(f"{self.path}: not a text file") from error
        self.lines = self.text.splitlines()

        # A recorded run that stopped early has no status line.
        found = [STATUS.match(line) for line in self.lines]
        found = [match for match in found if match]
        if not found:
            raise RunFileError(f"{self.path}: no '# exit status' line, the run did not finish")
        self.status = int(found[-1].group(1))
        self.seconds = int(found[-1].group(2))

    def require_success(self):
        if self.status != 0:
            raise RunFileError(f"{self.path}: the run exited with status {self.status}")
        return self

    def figures(self, bench, corner):
        """Figures of the nominal line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
        prefix = f"{bench} {corner}: "
        found = [line[len(prefix):] for line in self.lines if line.startswith(prefix)]
        if len(found) != 1:
            raise RunFileError(f"{self.path}: {len(found)} lines start with '{prefix.strip()}', one is needed")

        figures = {}
        for item in found[0].split(", "):
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"[a-z0-9_]+", name):
                raise RunFileError(f"{self.path}: {item!r} in the {bench} {corner} line is not name=value")
            try:
                figures[name] = float(value)
            except ValueError:
                raise RunFileError(f"{self.path}: {name} = {value!r} is not a number") from None
            if not np.isfinite(figures[name]):
                raise RunFileError(f"{self.path}: {name} is not finite")
        return figures

    def swept(self, bench, corner, parameter):
        """{value: figures} of the lines 'BENCH CORNER PARAMETER=VALUE: ...' of a run with --at."""
        pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)} {re.escape(parameter)}=([^:\s]+): ")
        found = {}
        for line in self.lines:
            match = pattern.match(line)
            if not match:
                continue
            try:
                setting = float(match.group(1))
            except ValueError:
                raise RunFileError(f"{self.path}: {parameter}={match.group(1)!r} is not a number") from None
            if setting in found:
                raise RunFileError(f"{self.path}: {parameter}={setting:g} is printed twice")
            found[setting] = self.figures(bench, f"{corner} {parameter}={match.group(1)}")
        if not found:
            raise RunFileError(f"{self.path}: no '{bench} {corner} {parameter}=...' lines")
        return dict(sorted(found.items()))

    def source(self):
        """Where the Gilbert core came from, read from the closing line of signoff sim."""
        for line in self.lines:
            if EXTRACTED.match(line):
                return "extracted layout"
            match = SCHEMATIC.match(line)
            if match:
                cells = [cell.strip() for cell in match.group(1).split(",")]
                if "gilbert_core" in cells:
                    return "schematic"
                return "Gilbert core extracted, other blocks schematic"
        raise RunFileError(f"{self.path}: no 'Not a sign-off.' line naming the schematic blocks")

    def table(self, columns):
        """Rows of the markdown table whose header names exactly `columns`, as lists of strings."""
        header = "| " + " | ".join(columns) + " |"
        starts = [index for index, line in enumerate(self.lines) if line.strip() == header]
        if len(starts) != 1:
            raise RunFileError(f"{self.path}: {len(starts)} tables headed {header!r}, one is needed")
        start = starts[0]

        rule = self.lines[start + 1].strip() if start + 1 < len(self.lines) else ""
        if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", rule) or rule.count("|") != len(columns) + 1:
            raise RunFileError(f"{self.path}, line {start + 2}: no rule line under the table header")

        rows = []
        for number, line in enumerate(self.lines[start + 2:], start + 3):
            line = line.strip()
            if not line.startswith("|"):
                break
            if not line.endswith("|"):
                raise RunFileError(f"{self.path}, line {number}: table row not closed by '|'")
            cells = [cell.strip() for cell in line[1:-1].split("|")]
            if len(cells) != len(columns) or not all(cells):
                raise RunFileError(f"{self.path}, line {number}: {len(cells)} cells under {len(columns)} columns")
            rows.append(cells)
        if not rows:
            raise RunFileError(f"{self.path}: table headed {header!r} has no rows")
        return rows


def noise_groups(path):
    """Rows (group, white %, flicker %) of the noise table by device group of a recorded run."""
    run = RunFile(path).require_success()
    groups = []
    for name, *shares in run.table(("group", "white %", "flicker %")):
        try:
            white, flicker = (float(share) for share in shares)
        except ValueError:
            raise RunFileError(f"{run.path}: group {name!r} has shares {shares} that are not numbers") from None
        if not (0 <= white <= 100 and 0 <= flicker <= 100):
            raise RunFileError(f"{run.path}: group {name!r} has a share outside 0 to 100 %")
        groups.append((name, white, flicker))
    names = [name for name, _, _ in groups]
    if len(set(names)) != len(names):
        raise RunFileError(f"{run.path}: a group is listed twice in the noise table")
    return groups


def sweep_table(path):
    """LO amplitude (mV per side) and gain (dB) columns of a lo_sweep.csv table."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise RunFileError(f"{path}: cannot be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise RunFileError(f"{path}: not a text file") from error
    if not lines or lines[0].strip() != SWEEP_HEADER:
        raise RunFileError(f"{path}: first line is not {SWEEP_HEADER!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunFileError(f"{path}, line {number}: {line!r} is not two numbers") from None
    table = np.array(rows, dtype=float).reshape(-1, 2)
    if len(table) < 3:
        raise RunFileError(f"{path}: {len(table)} sweep points, at least 3 are needed")
    if not np.all(np.isfinite(table)):
        raise RunFileError(f"{path}: the sweep holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunFileError(f"{path}: LO amplitudes do not increase")
    return table[:, 0], table[:, 1]
