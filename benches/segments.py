import os
import subprocess
import time
from pathlib import Path

DECODER = Path("benches/decoder.inc")
# the decoder's executable, linked into each run folder whose deck names it (see benches/decoder.inc)
MONITOR = Path("build/rtl/cowrie_decoder_monitor.vvp")
# words that end a run at once: ngspice goes on without the decoder, or d_cosim waits for ever
FATAL = ("Unable to open",)
TROUBLE = ("Timestep too small", "simulation(s) aborted", "rror", "mismatched XSPICE", *FATAL)
FIRST = "method=gear"
MAX_STEP = " 0 10n\n"

# A run that stops with "timestep too small" is run again with other time points through the same
# instant, each rerun from the deck as written: a 2 ns maximum step with Gear and then trapezoidal
# integration (both ran through the segment at ff_1v26_85c that stopped with every earlier
# setting), a 5 ns step, and trapezoidal integration with the 10 ns step (design notes).
RETRIES = (
    ("gear2n", lambda text: text.replace(MAX_STEP, " 0 2n\n")),
    ("trap2n", lambda text: text.replace(MAX_STEP, " 0 2n\n").replace(FIRST, "method=trap")),
    ("gear5n", lambda text: text.replace(MAX_STEP, " 0 5n\n")),
    ("trap", lambda text: text.replace(FIRST, "method=trap")),
)


class SegmentError(RuntimeError):
    pass


def compose(deck, replacements=None, transient=True):
    """A deck as ngspice runs it: the configuration's models and cells, the decoder's lines (if the
    deck has them) placed in it, and each replacement made exactly once. A transient deck must hold
    the integration method and the maximum step that the retries change."""
    title, body = Path(deck).read_text().split("\n", 1)
    root = Path.cwd()
    body = body.replace(f".include {DECODER}\n", DECODER.read_text())
    # the project's own includes from this copy of the project, whatever ngspice's search path
    body = "\n".join(
        f".include {root / line.split()[1]}" if line.startswith((".include benches/", ".include spice/")) else line
        for line in body.split("\n")
    )
    for old, new in (replacements or {}).items():
        if body.count(old) != 1:
            raise SegmentError(f"{deck}: {old.strip()!r} is not in the deck exactly once")
        body = body.replace(old, new)
    for needed in (FIRST, MAX_STEP) if transient else ():
        if body.count(needed) != 1:
            raise SegmentError(f"{deck}: {needed.strip()!r} is not in the deck exactly once")
    return (
        f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n" + body
    )


def _start(folder, text, niceness):
    folder.mkdir(parents=True, exist_ok=True)
    if MONITOR.name in text:
        target = MONITOR.resolve()
        if not target.is_file():
            raise SegmentError(f"{MONITOR} is not built (make build)")
        link = folder / MONITOR.name
        link.unlink(missing_ok=True)
        link.symlink_to(target)
    (folder / "segment.sp").write_text(text)
    log = open(folder / "segment.log", "w")
    command = ["nice", "-n", str(niceness), "ngspice", "-b", "segment.sp"]
    return log, subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def _stop(runs):
    for folder, text, attempt, log, process in runs:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def _failed(folder, process):
    text = (folder / "segment.log").read_text()
    return process.returncode != 0 or any(word in text for word in TROUBLE)


def run(segments, niceness=10, start=0):
    """Runs each (folder, deck text) side by side, one ngspice thread each. A segment that stops is
    run again at once with each retry in turn; a stop in the last raises. Returns the number of
    reruns. The runs yield the processor to a bench of lower niceness: the tone, whose record is
    the longest, runs at 0 and the others at 10, so that it takes its cores once it starts,
    although signoff starts it last. With start = n, the first runs already take the settings of
    the n-th retry, and a stop goes on from the retry after it."""
    first = (lambda text: text) if start == 0 else RETRIES[start - 1][1]
    running = [(folder, text, start, *_start(folder, first(text), niceness)) for folder, text in segments]
    reruns = 0
    while running:
        time.sleep(1)
        still = []
        for folder, text, attempt, log, process in running:
            if process.poll() is None:
                if any(word in (folder / "segment.log").read_text(errors="replace") for word in FATAL):
                    _stop(still + running)
                    raise SegmentError(f"{folder.name} could not open a file; see its segment.log")
                still.append((folder, text, attempt, log, process))
                continue
            log.close()
            if not _failed(folder, process):
                continue
            name = "gear" if attempt == 0 else RETRIES[attempt - 1][0]
            (folder / "segment.log").rename(folder / f"segment_{name}.log")
            if attempt == len(RETRIES):
                _stop(still + running)
                raise SegmentError(f"{folder.name} stopped in every retry; see its segment_*.log")
            rerun = RETRIES[attempt][1](text)
            still.append((folder, text, attempt + 1, *_start(folder, rerun, niceness)))
            reruns += 1
        running = still
    return reruns
