import os
import subprocess
from pathlib import Path

DECODER = Path("benches/decoder.inc")
TROUBLE = ("Timestep too small", "simulation(s) aborted", "rror", "Unable to open", "mismatched XSPICE")
FIRST = "method=gear"
MAX_STEP = " 0 10n\n"

# A run that stops with "timestep too small" is run again with other time points through the same
# instant: trapezoidal integration, then the same with a maximum step of 5 ns. Both read the limit
# cycle within 0.05% of the first settings (design notes).
RETRIES = (
    ("trap", lambda text: text.replace(FIRST, "method=trap")),
    ("step5n", lambda text: text.replace(MAX_STEP, " 0 5n\n")),
)


class SegmentError(RuntimeError):
    pass


def compose(deck, replacements=None):
    """A deck as ngspice runs it: the configuration's models and cells, the decoder's lines (if the
    deck has them) placed in it with the project root filled in, and each replacement made exactly
    once."""
    title, body = Path(deck).read_text().split("\n", 1)
    decoder = f".include {DECODER}\n"
    # ngspice reads an included file as it is, so $ROOT is filled in here
    body = body.replace(decoder, DECODER.read_text().replace("$ROOT", str(Path.cwd())))
    # the project's own includes from this copy of the project, whatever ngspice's search path
    root = Path.cwd()
    body = "\n".join(
        f".include {root / line.split()[1]}" if line.startswith((".include benches/", ".include spice/")) else line
        for line in body.split("\n")
    )
    for old, new in (replacements or {}).items():
        if body.count(old) != 1:
            raise SegmentError(f"{deck}: {old.strip()!r} is not in the deck exactly once")
        body = body.replace(old, new)
    for needed in (FIRST, MAX_STEP):
        if body.count(needed) != 1:
            raise SegmentError(f"{deck}: {needed.strip()!r} is not in the deck exactly once")
    return (
        f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n" + body
    )


def _start(folder, text, niceness):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "segment.sp").write_text(text)
    log = open(folder / "segment.log", "w")
    command = ["nice", "-n", str(niceness), "ngspice", "-b", "segment.sp"]
    return log, subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def _failed(folder, process):
    text = (folder / "segment.log").read_text()
    return process.returncode != 0 or any(word in text for word in TROUBLE)


def run(segments, niceness=10):
    """Runs each (folder, deck text) side by side, one ngspice thread each. A segment that stops is
    run again with each retry in turn; a stop in the last raises. Returns the number of reruns.
    The runs yield the processor to a bench of lower niceness: the tone, whose record is the
    longest, runs at 0 and the others at 10, so that it takes its cores once it starts, although
    signoff starts it last."""
    pending = [(folder, text, "gear") for folder, text in segments]
    reruns = 0
    for attempt in range(len(RETRIES) + 1):
        started = [(folder, text, name, *_start(folder, text, niceness)) for folder, text, name in pending]
        pending = []
        for folder, text, name, log, process in started:
            process.wait()
            log.close()
            if not _failed(folder, process):
                continue
            (folder / "segment.log").rename(folder / f"segment_{name}.log")
            if attempt == len(RETRIES):
                raise SegmentError(f"{folder.name} stopped in every retry; see its segment_*.log")
            retry_name, change = RETRIES[attempt]
            pending.append((folder, change(text), retry_name))
        reruns += len(pending)
    return reruns
