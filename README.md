# cowrie

cowrie is an asynchronous sigma-delta ADC channel for a wearable heart- and lung-sound sensor on
IHP SG13G2 at 1.2 V. It converts a differential input of ±300 mV full scale around a 0.35 V common
mode to 13-bit codes at 8 kS/s over 20 Hz to 4 kHz, aiming at 58 dB SNDR within 120 uW of analog
supply power.

An active-RC integrator, a hysteretic comparator and a switched reference form a free-running
first-order loop. Its square-wave output (mod) has a duty cycle of (1 + Vin/Vfs)/2 and a frequency
of about 2 MHz at zero input. A 256 MHz decoder measures that duty cycle over windows that begin
and end on rising edges of mod, so the integrator holds the same state at both ends of a window,
and divides the high count by the total count to form the code. No period is measured. Each code
is then moved to its nominal sampling instant by a first-order correction that uses the delay from
the frame tick to the window edge.

```
          VREFP VREFN
             |    |
          +--v----v--+  fbp, fbn
     +--->| dac      |-----------+
     |    +----------+           |
     |                           v
VINP ---[R]----+---------+  +-----------+ outp, outn +------------+  mod  +-------------+
VINN ---[R]----+ sum     |->| opamp, C  |----------->| comparator |------>| decoder     |--> CODE[12:0]
     |         +---------+  | CMFB      |            | hysteresis |   |   | sync, count |--> VALID, OVER
     |                      +-----------+            +------------+   |   | divide, fix |
     +----------------------------------------------------------------+   +------^------+
   bias: constant gm (rppd) for the op-amp, replica of (VREFP - VREFN)/R for the comparator    CLK, RST_N
```

## Results

Every figure below comes from one `signoff run` of the schematic (no layout is drawn yet), made by
`.ci/run` on a clean clone of commit 230857b on 2026-12-20. That run ended SIGNOFF FAIL, because
the channel bench's scoring script placed the level steps one frame apart instead of two and so
found no window inside three of the levels. The channel figures below are that run's decoder
output scored by the corrected script of commit a0cb69d. A worst value is the worst over the
corners that the row names.

| row (limit) | figure | worst | at | source |
|---|---|---|---|---|
| limit-cycle frequency (1.5 to 3.5 MHz) | limit_cycle.freq_mhz | 1.589 and 3.276 | ss_1v14_0c and ff_1v26_85c | schematic |
| duty-cycle INL over ±80% (0.2% of full scale) | dc_steps.inl_pct | 0.0091 | ff_1v26_0c | schematic |
| offset sigma, 30 samples (3 mV, stretch 1.5 mV) | offset.offset_mv | 1.06 | tt_1v20_27c | schematic |
| input noise, 20 Hz to 4 kHz (40 uVrms) | noise.vn_uvrms | 25.7 | ss_1v14_85c | schematic, .noise estimate |
| differential phase margin (55 degrees) | stability.pm_diff_deg | 62.0 | ff_1v26_85c | schematic |
| CMFB phase margin (55 degrees) | stability.pm_cmfb_deg | 57.7 | ff_1v26_85c | schematic |
| analog power (120 uW, typical) | limit_cycle.power_uw | 80.6 | tt_1v20_27c | schematic |
| start-up oscillation (1.5 to 3.5 MHz) | startup.freq_mhz | 1.589 and 3.276 | ss_1v14_0c and ff_1v26_85c | schematic |
| start-up bias (0.5 uA) | startup.ibias_ua | 3.69 | ss_1v14_0c | schematic |
| bias alone after a 10 ms ramp (0.5 uA, own row) | bias_ramp.ibias_ua | 3.69 | ss_1v14_0c | schematic |
| channel code INL (0.2% of full scale) | channel.code_inl_pct | 0.042 | ff_1v26_85c | schematic, not measured at ss_1v14_85c |
| tone SINAD at -1 dBFS, 1 kHz (58 dB, typical) | tone.sinad_db | 64.6 (20 scored codes) | tt_1v20_27c | schematic, noiseless transistors |
| SNDR, model agreement, decoder bench and flow | | | | not built yet |

The channel run at ss_1v14_85c stopped in ngspice after 0.97 ms with "timestep too small", so the
channel row has no figure at that corner and stands in `signoff/pending`. Every row, part and
planted fault that is not built yet is listed there too.

Other figures of the same run, at tt_1v20_27c unless stated: op-amp supply current 43.4 uA
(64.9 uA at ff_1v26_85c), op-amp unity-gain frequency in place 35.7 MHz (29.1 MHz at
ss_1v14_85c), op-amp DC gain 64.0 dB (61.7 dB at ff_1v26_85c), and duty cycle at zero input
0.50006.

## Use

    make sim CORNER=ss_1v14_0c    # channel, tone and start-up at one corner
    make test                     # what CI runs

`make mc SEED=7` runs the 30 mismatch samples of the offset bench with another seed. The targets
`layout`, `drc`, `lvs`, `pex`, `model`, `sndr-sweep` and `datasheet` exist but stop with a message,
because their parts are not built yet (see `signoff/pending`).

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. `make test` runs `signoff run` on every configuration in `signoff/`, and its last line decides: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that every failing item stands in `signoff/pending`. |
| ngspice 45 with XSPICE | every bench, with the kit's PSP, r3_cmc and cap_cmim models |
| Icarus Verilog | the decoder inside the transistor runs, through ngspice's d_cosim |
| Python 3 with numpy and scipy | the measurement package `cowrie_meas` and its pytest tests |

`.ci/run` installs the Python packages into `build/venv` and then calls `make test`.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: `cowrie_bias`, `cowrie_opamp`, `cowrie_comparator`, `cowrie_dac` (leaf cells), `cowrie_integrator`, `cowrie_modulator` |
| `rtl/cowrie_decoder.sv` | the decoder |
| `benches/` | ngspice decks and their post scripts |
| `cowrie_meas/` | duty cycle, frequency, INL, offset, sine fit, SNDR, loop margin and readers for ngspice output |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design notes and the design review |

## CPU time

The decoder runs inside the transistor runs, so its cost was measured before the long benches
were written, and again with their final simulator settings. A 20 us slice of the channel bench
at tt_1v20_27c (first level, -80% of full scale) took, in user plus system CPU seconds of the
whole `signoff sim` call:

| slice | CPU s | CPU s per simulated ms |
|---|---|---|
| modulator alone | 13.6 | 678 |
| modulator with the decoder, its 256 MHz clock and the mod bridge | 14.8 | 739 |

The decoder adds 9%, well under the three times that would have called for another choice,
because the clock is an XSPICE digital source whose edges add no analog time points (the same
count of time points, 5,020 against 5,029, with and without the decoder in an earlier slice). Both
slices ran while a CI run loaded all eight cores, so the absolute figures are high. With the
settings that were first tried (trapezoidal integration, KLU, a 5 ns maximum step) the same slice
took 456 and 581 CPU s per simulated ms, but those settings stopped long runs with "timestep too
small" (see the design notes).

The long benches are given their minutes in `signoff/cowrie.toml`: 110 for the 3 ms tone record
and 80 for each 1.4 ms channel run. They are listed first so that they start first, and signoff
runs the benches side by side on the eight cores. The CI run named above took 58 minutes of wall
time (3,483 s inside `.ci/run`) and 13,759 s of user and 288 s of system CPU time, four cores on
average. The tone record alone ran for most of the hour, so the 30-minute aim of CI is missed
until the tone is shortened or sped up.
