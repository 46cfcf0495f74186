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


def read_code_log(path):
    """Decoder codes written by the testbench monitor, one line a code."""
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
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = [float(field) if index in (0, 3, 4, 5, 6) else int(field) for index, field in enumerate(fields)]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}") from None
        _, code, flag, open_tick, close_tick, opened, closed, high, total = row
        if not 0 <= code <= CODE_LIMIT or flag not in (0, 1):
            raise ValueError(f"{path}:{number}: code or OVER out of range: {line.strip()}")
        if not flag and not (0 <= high <= total and total > 0 and open_tick <= opened < closed):
            raise ValueError(f"{path}:{number}: window counts or times out of order: {line.strip()}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no codes")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: code times do not increase")

    # the monitor writes nanoseconds
    columns = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    for name in ("time", "open_tick", "close_tick", "opened", "closed"):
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


def read_window_log(path):
    """Windows written by the testbench monitor as they close, one line a window."""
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
        if len(fields) != len(WINDOW_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(WINDOW_COLUMNS)}")
        try:
            row = [float(field) for field in fields[:4]] + [int(field) for field in fields[4:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}") from None
        open_tick, close_tick, opened, closed, high, total = row
        if not (0 <= high <= total and total > 0 and open_tick <= opened < closed and close_tick <= closed):
            raise ValueError(f"{path}:{number}: window counts or times out of order: {line.strip()}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no windows")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 3]) <= 0):
        raise ValueError(f"{path}: closing times do not increase")
    columns = {name: table[:, index] * 1e-9 for index, name in enumerate(WINDOW_COLUMNS[:4])}
    columns.update(high=table[:, 4].astype(int), total=table[:, 5].astype(int))
    return WindowLog(**columns)
