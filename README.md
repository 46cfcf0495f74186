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

RESULTS_TABLE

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

CPU_RECORD
