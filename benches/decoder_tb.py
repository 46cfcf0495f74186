import os
import subprocess
import sys
from pathlib import Path

from cowrie_meas.digital import failed_checks, read_testbench_cases

SOURCES = ["rtl/cowrie_decoder.sv", "model/cowrie_model.sv", "benches/decoder_tb.sv"]
MODEL = ["tests/cases/decoder_tb_model.params", "tests/cases/decoder_tb_model.stim"]

# the testbench's cases in the order that it runs them; a case added there is added here too
CASES = (
    "model_over_range",
    "steps_95_to_5",
    "steps_995_to_005",
    "step_98_to_zero",
    "over_range",
    "meet_after_timeout",
    "meet_with_window_open",
    "review_stall_then_70",
    "exit_period_before",
    "exit_half_period_before",
    "exit_2_before",
    "exit_1_before",
    "exit_at_tick",
    "exit_1_after",
    "exit_2_after",
    "exit_half_period_after",
    "exit_period_after",
    "exit_at_tick_from_low",
    "locked_128",
    "locked_142",
    "reset_mid_window",
    "random_1",
    "random_2",
    "random_3",
    "random_4",
)

# The testbench takes about 40 s of CPU time, so the limit leaves room for a loaded machine.
TIMEOUT = 600

if "SIGNOFF_DIR" not in os.environ:
    sys.exit("SIGNOFF_DIR is not set")
folder = Path(os.environ["SIGNOFF_DIR"])
folder.mkdir(parents=True, exist_ok=True)

compiled = subprocess.run(
    ["iverilog", "-g2012", "-s", "decoder_tb", "-o", str(folder / "decoder_tb.vvp"), *SOURCES],
    capture_output=True,
    text=True,
)
if compiled.returncode != 0:
    sys.exit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

try:
    run = subprocess.run(
        ["vvp", "-n", "decoder_tb.vvp", f"+params={Path(MODEL[0]).resolve()}", f"+stimulus={Path(MODEL[1]).resolve()}"],
        cwd=folder, capture_output=True, text=True, timeout=TIMEOUT
    )
except subprocess.TimeoutExpired:
    sys.exit(f"vvp ran past {TIMEOUT} s")
(folder / "decoder_tb.log").write_text(run.stdout + run.stderr)
if run.returncode != 0:
    sys.exit(f"vvp failed with status {run.returncode}:\n{run.stderr}")

try:
    cases = read_testbench_cases(run.stdout, CASES)
except ValueError as error:
    sys.exit(f"decoder_tb.log: {error}")

for line in run.stdout.splitlines():
    if line.startswith(("case ", "  miss ")):
        print(line)
print(f"failures = {failed_checks(cases)}")
print(f"unknown_outputs = {sum(case.unknown_outputs for case in cases)}")
