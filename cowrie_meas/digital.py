import numpy as np

STATES = {"0": 0, "1": 1}


def read_eprint(path):
    """Event table written by ngspice's eprint: event times, node names and 0/1 values."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    if "Time or Step" not in lines:
        raise ValueError(f"{path}: no eprint header")
    start = lines.index("Time or Step") + 1
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
    if not names:
        raise ValueError(f"{path}: no node names")

    times, values = [], []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            continue
        # ngspice closes the table with sections such as "**** Statistics ****"
        # or statistics lines such as "... backups: 3"
        if line.startswith("****") or ":" in line:
            break
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            times.append(float(fields[0]))
            values.append([STATES[field[0]] for field in fields[1:]])
        except (ValueError, KeyError):
            raise ValueError(f"{path}:{number}: unreadable or unknown value: {line}") from None

    if not times:
        raise ValueError(f"{path}: no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: event times go backwards")
    return times, names, np.array(values, dtype=int)


def decoder_codes(path, width=13):
    """Times, codes and OVER flags at every rising edge of the decoder's VALID."""
    times, names, values = read_eprint(path)
    column = {name: index for index, name in enumerate(names)}
    needed = ["valid", "over"] + [f"code{bit}" for bit in range(width)]
    missing = [name for name in needed if name not in column]
    if missing:
        raise ValueError(f"{path}: missing nodes {', '.join(missing)}")

    valid = values[:, column["valid"]]
    rising = np.flatnonzero(valid[1:] > valid[:-1]) + 1
    if valid[0]:
        rising = np.concatenate(([0], rising))
    bits = np.stack([values[rising, column[f"code{bit}"]] for bit in range(width)])
    codes = (bits * (1 << np.arange(width))[:, None]).sum(axis=0)
    return times[rising], codes, values[rising, column["over"]].astype(bool)
