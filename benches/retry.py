"""Runs one deck of the configuration with the retries of benches/segments.py, then its scoring
script: python3 benches/retry.py DECK SCRIPT. The deck runs in the bench's folder, so the script
finds the deck's output there as after a plain run."""
import os
import subprocess
import sys
from pathlib import Path

from benches.segments import SegmentError, compose, run

if len(sys.argv) != 3:
    sys.exit("usage: python3 benches/retry.py DECK SCRIPT")
deck, script = sys.argv[1:]
try:
    reruns = run([(Path(os.environ["SIGNOFF_DIR"]), compose(deck))])
except SegmentError as error:
    sys.exit(str(error))
print(f"reruns = {reruns}", flush=True)
sys.exit(subprocess.run([sys.executable, script]).returncode)
