import numpy as np

CODE_LIMIT = 8191


def read_code_log(path):
    """Decoder codes written by the testbench monitor: times in s, codes and OVER flags."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    times, codes, over = [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected time, code and over")
        try:
            time, code, flag = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}") from None
        if not 0 <= code <= CODE_LIMIT or flag not in (0, 1):
            raise ValueError(f"{path}:{number}: code or OVER out of range: {line.strip()}")
        times.append(time * 1e-9)
        codes.append(code)
        over.append(bool(flag))

    if not times:
        raise ValueError(f"{path}: no codes")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: code times do not increase")
    return times, np.array(codes), np.array(over)
