import re
from typing import NamedTuple

import numpy as np

CODE_LIMIT = 8191
COLUMNS = ("time", "code", "over", "open_tick", "close_tick", "opened", "closed", "high", "total")


class CodeLog(NamedTuple):
    """Decoder codes with the window that each one measured, times in s."""

    time: np.ndarray
    code: np.ndarray
    over: np.ndarray
    open_tick: np.ndarray
    close_tick: np.ndarray
    opened: np.ndarray
    closed: np.ndarray
    high: np.ndarray
    total: np.ndarray

    @property
    def duty(self):
        """Duty cycle of each counted window, before the alignment correction."""
        if np.any(self.over):
            raise ValueError("an OVER frame has no counted window")
        return self.high / self.total

    @property
    def centre(self):
        """Nominal sampling instant of each code, midway between the ticks of its window."""
        return (self.open_tick + self.close_tick) / 2


def _read_rows(path, columns, times, check, what):
    """Rows of a monitor file: one line a row, the columns named in `times` as floats and the
    others as integers, each row passed through check(row), which returns an error or None."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) if name in times else int(field) for name, field in zip(columns, fields)]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}") from None
        error = check(row)
        if error:
            raise ValueError(f"{path}:{number}: {error}: {line.strip()}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no {what}")
    return np.array(rows, dtype=float)


def _check_code(row):
    _, code, flag, open_tick, close_tick, opened, closed, high, total = row
    if not 0 <= code <= CODE_LIMIT or flag not in (0, 1):
        return "code or OVER out of range"
    if not flag and not (0 <= high <= total and total > 0 and open_tick <= opened < closed):
        return "window counts or times out of order"
    return None


def read_code_log(path):
    """Decoder codes written by the testbench monitor, one line a code."""
    times = ("time", "open_tick", "close_tick", "opened", "closed")
    table = _read_rows(path, COLUMNS, times, _check_code, "codes")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: code times do not increase")

    # the monitor writes nanoseconds
    columns = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    for name in times:
        columns[name] = columns[name] * 1e-9
    for name in ("code", "high", "total"):
        columns[name] = columns[name].astype(int)
    columns["over"] = columns["over"].astype(bool)
    return CodeLog(**columns)


WINDOW_COLUMNS = ("open_tick", "close_tick", "opened", "closed", "high", "total")


class WindowLog(NamedTuple):
    """Counted windows as they close, a frame before their codes, times in s."""

    open_tick: np.ndarray
    close_tick: np.ndarray
    opened: np.ndarray
    closed: np.ndarray
    high: np.ndarray
    total: np.ndarray

    @property
    def duty(self):
        """Duty cycle of each window, before the alignment correction."""
        return self.high / self.total


def _check_window(row):
    open_tick, close_tick, opened, closed, high, total = row
    if not (0 <= high <= total and total > 0 and open_tick <= opened < closed and close_tick <= closed):
        return "window counts or times out of order"
    return None


def read_window_log(path):
    """Windows written by the testbench monitor as they close, one line a window."""
    times = WINDOW_COLUMNS[:4]
    table = _read_rows(path, WINDOW_COLUMNS, times, _check_window, "windows")
    if np.any(np.diff(table[:, 3]) <= 0):
        raise ValueError(f"{path}: closing times do not increase")
    # the monitor writes nanoseconds
    columns = {name: table[:, index] * 1e-9 for index, name in enumerate(times)}
    columns.update(high=table[:, 4].astype(int), total=table[:, 5].astype(int))
    return WindowLog(**columns)


CASE_LINE = re.compile(r"case (\w+): (\d+) checks, (\d+) failures, (\d+) unknown outputs")
END_LINE = "end of cases"


class CaseResult(NamedTuple):
    """One case of the decoder testbench as its line reports it."""

    name: str
    checks: int
    failures: int
    unknown_outputs: int


def read_testbench_cases(text, names):
    """Case lines of the decoder testbench's output, one for each of `names`, in that order. A
    case line that does not parse, a case missing, repeated or not named, and an output without
    its closing line all fail."""
    cases = {}
    order = []
    ended = False
    for line in text.splitlines():
        if line == END_LINE:
            ended = True
        if not line.startswith("case "):
            continue
        match = CASE_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"unreadable case line: {line}")
        name = match.group(1)
        if name not in names:
            raise ValueError(f"case {name} is not one of the testbench's cases")
        if name in cases:
            raise ValueError(f"case {name} reported twice")
        cases[name] = CaseResult(name, *(int(group) for group in match.groups()[1:]))
        order.append(name)

    missing = [name for name in names if name not in cases]
    if missing:
        raise ValueError(f"no line for case {', '.join(missing)}")
    if order != list(names):
        raise ValueError("cases reported out of order")
    if not ended:
        raise ValueError(f"no '{END_LINE}' line")
    return [cases[name] for name in names]


def failed_checks(cases):
    """Failed checks over every case. A case that ran no check counts as one failure."""
    return sum(case.failures if case.checks else max(case.failures, 1) for case in cases)
