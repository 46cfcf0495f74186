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
the frame tick to the window edge. The one-bit DAC opens one side before it closes the other, so the
reference pins are never joined.

The op-amp and the comparator are drawn in Magic from the kit's device generators, with
common-centroid input pairs, and every bench simulates their extracted netlists. The bias cell,
the DAC, the integrating capacitors and the resistors stay schematic with estimated wire loads.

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

Every figure below comes from one `.ci/run` on a clean clone of commit 0537c1e, started on
2026-12-23, with an empty HOME, in a folder whose name has capital letters and with the shared
lock beside it, so that signoff's lock check compared the limits. Every configuration ended
SIGNOFF PASS, and `signoff/pending` is empty. No run stopped, so no run was rerun (192 runner
calls printed reruns = 0 or segment_reruns = 0). The datasheet (`doc/datasheet.md`) is generated
from the same run. Its sources differ from those of commit 3b35ca1 only in the datasheet's
generator, and every figure of its datasheet equals the one that the CI runs of commits 3b35ca1
and 4df7bba gave.

The channel and tone runs carry the circuit's white input-referred noise, as silicon does and a
transient run's devices do not: a seeded source of the lowest input-referred density that a
.noise run of the same circuit at the same corner gives between 1 kHz and 10 MHz. Without it a
noiseless run met a modulator period of 142.001 clocks at one level, where the decoder's counts do
not average over a window (design notes, "A channel level at a clock-locked period").

In every transistor row, the op-amp and the comparator are simulated from their extracted layout
and the bias cell and the DAC from their schematics. signoff prints such a row as "met on the
schematic", because it says "extracted" only when every cell in the bench is drawn; the source
column below says which. Margin is the distance from the worst figure to the limit, in the row's
unit. A worst value is the worst over the corners, or over the samples, that the row names.

Rows of the specification (`signoff/cowrie.toml`), at its five corners except the offset and
analog power rows, which are judged at tt_1v20_27c only, as the specification sets them, and the
transistor tone, whose record is too long for every corner:

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| limit-cycle frequency | 1.5 to 3.5 MHz | 1.6705 and 2.9042 MHz | ss_1v14_85c and ff_1v26_85c | 0.171 and 0.596 MHz | extracted core |
| duty-cycle INL over ±80% | at most 0.2% FS | 0.0079% | ss_1v14_85c | 0.192% | extracted core |
| offset sigma, 30 samples | at most 3 mV (stretch 1.5) | 0.934 mV | tt_1v20_27c | 2.07 mV | extracted core |
| input noise, 20 Hz to 4 kHz | at most 40 uVrms | 25.65 uVrms | ss_1v14_85c | 14.4 uVrms | extracted core, .noise estimate |
| differential phase margin | at least 55 degrees | 69.88 | ff_1v26_85c | 14.9 | extracted core |
| CMFB phase margin | at least 55 degrees | 65.64 | ff_1v26_85c | 10.6 | extracted core |
| analog power, typical only | at most 120 uW | 86.83 uW | tt_1v20_27c | 33.2 uW | extracted core |
| start-up oscillation | 1.5 to 3.5 MHz | 1.6705 and 2.9042 MHz | ss_1v14_85c and ff_1v26_85c | 0.171 and 0.596 MHz | extracted core |
| start-up bias | at least 0.5 uA | 3.686 uA | ss_1v14_0c | 3.19 uA | extracted core |
| channel code INL | at most 0.2% FS | 0.0435% | tt_1v20_27c | 0.1565% | extracted core, with the noise floor |
| tone SINAD, 1 kHz at -1 dBFS, 20 codes | at least 58 dB | 61.25 dB | tt_1v20_27c | 3.25 dB | extracted core, with the noise floor |
| SNDR, 992.1875 Hz at -1 dBFS, 1024 codes | at least 58 dB (stretch 64) | 63.02 dB | ff_1v26_0c | 5.02 dB | model fitted to the extracted core |
| model against transistors, duty at -50% | at most 0.25% FS | 0.0239% | ff_1v26_85c | 0.226% | model against the extracted core |
| model against transistors, duty at zero | at most 0.25% FS | 0.0192% | ss_1v14_85c | 0.231% | model against the extracted core |
| model against transistors, duty at +50% | at most 0.25% FS | 0.0504% | ff_1v26_85c | 0.200% | model against the extracted core |
| decoder bench failures | at most 0 | 0 | no process corner | | RTL in Icarus |
| decoder unknown outputs after reset | at most 0 | 0 | no process corner | | RTL in Icarus |
| decoder setup slack at 256 MHz, 5% derate | at least 0 ns | 0.3 ns | slow Liberty | 0.3 ns | routed decoder (OpenROAD) |
| decoder hold slack, 5% derate | at least 0 ns | 0.1164 ns | fast Liberty | 0.1164 ns | routed decoder (OpenROAD) |
| decoder detailed-route violations | at most 0 | 0 | | | routed decoder (OpenROAD) |

The analog power row is judged at tt_1v20_27c only, as the specification sets it. The limit-cycle
bench measures the VDDA power in the same way at every corner (zero input, the mean over whole
limit-cycle periods, extracted core), and it read 59.21 uW at ss_1v14_0c, 80.97 uW at ss_1v14_85c,
106.82 uW at ff_1v26_0c and 142.15 uW at ff_1v26_85c. The power exceeds 120 uW at ff_1v26_85c. At
the crossings it read 113.60 uW at ss_bcs_1v14_85c, 76.19 uW at ff_wcs_1v26_0c and 122.22 uW at
ff_bcs_1v14_85c, also above 120 uW.

The SNDR row is one record of 1024 codes of a 992.1875 Hz tone (127 cycles) a corner, with the
excluded bins counted at the mean noise density, from a model whose loop delay is fitted to the
transistors' period and whose comparator delay follows the slope (Model, below). It read:

| corner | this run | CI run of commit 7c1e95f (256 codes at 1000 Hz, excluded bins not counted) |
|---|---|---|
| tt_1v20_27c | 64.62 dB | 64.93 dB |
| ss_1v14_0c | 65.06 dB | 63.42 dB |
| ss_1v14_85c | 65.13 dB | 65.14 dB |
| ff_1v26_0c | 63.02 dB | 64.19 dB |
| ff_1v26_85c | 63.20 dB | 64.68 dB |

The 64 dB stretch row is missed at ff_1v26_0c and ff_1v26_85c. One 1024-code record is expected to
scatter by about a third of a dB with the noise seed and the limit cycle's phase (a 256-code record
scattered by 0.68 dB in the measurement's test), so the order of the corners within that is not a
finding. The model's frequency agrees with the transistors' within 0.198% at -50% and +50% of full
scale at every corner (rows below). On the tone bench's own input the model read 66.95 dB where
the transistors read 61.25 dB over the same 20 codes, and the codes differed by 2.39 LSB rms, at
most 5 LSB. The gap is the decoder's clock quantization, which 20 codes do not average (design
notes, "Transistor tone below the model's").

The routed decoder has 2547 standard cells (44,857 um2 without fill) on a die of 352.3 um
square, and the flow's power report gives 10.1 mW at the slow and 15.5 mW at the fast Liberty
corner at 256 MHz, with OpenSTA's default activity (every input toggling 0.1 times a clock), an
estimate of the digital supply, which the specification's power row does not count.

The channel row read 0.0435% at tt_1v20_27c, 0.0108% at ss_1v14_0c, 0.0185% at ss_1v14_85c,
0.0062% at ff_1v26_0c and 0.0239% at ff_1v26_85c. A steady input that lands on a clock-locked
modulator period can still read up to about 0.3% of full scale off in one window with the white
floor alone, at 0.07% of the levels for an ideal modulator (`tools/clock_lock.py`, a model count
at the first cut's limit cycle); fine time interpolation or dither of the period would remove
that, and neither is built. The tone read 61.25 dB with Gear and a 2 ns maximum step in every
segment.

Rows of the project's own (`signoff/cowrie.toml`, `signoff/crossings.toml` at ss_bcs_1v14_85c,
ff_wcs_1v26_0c and ff_bcs_1v14_85c, and the block configurations). A mismatch row gives its least
and greatest sample over its corners, each of 30 fixed-seed samples:

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| limit cycle, 30 mismatch samples | 1.5 to 3.5 MHz | 1.6379 and 2.96 MHz | ss_1v14_85c (sample 1) and ff_1v26_85c | 0.138 and 0.54 MHz | extracted core |
| limit cycle, 30 mismatch samples, crossing | 1.5 to 3.5 MHz | 2.8782 and 2.9818 MHz | ff_bcs_1v14_85c (samples) | 0.518 MHz | extracted core |
| comparator hysteresis, 30 mismatch samples | 150 to 250 mV | 163.62 and 232.67 mV | ss_1v14_0c (sample 13) and ff_1v26_85c | 13.6 and 17.3 mV | extracted comparator |
| comparator hysteresis, full width | 150 to 250 mV | 172.07 and 226.56 mV | ss_1v14_0c and ff_1v26_85c | 22.1 and 23.4 mV | extracted comparator |
| over-range recovery, +110% for 20 us then +50% | at most 10 us | 3.41 us | ss_1v14_0c | 6.59 us | extracted core |
| headroom, comparator tail at zero input | at least 50 mV | 91.1 mV | ss_bcs_1v14_85c | 41.1 mV | extracted core |
| headroom, op-amp tail | at least 50 mV | 136.92 mV | ss_bcs_1v14_85c | 86.9 mV | extracted core |
| headroom, CMFB tails | at least 50 mV | 56.15 mV | ss_bcs_1v14_85c | 6.2 mV | extracted core |
| headroom, op-amp first-stage loads | at least 50 mV | 61.82 mV | ff_1v26_85c | 11.8 mV | extracted core |
| headroom, bias sink | at least 50 mV | 53.73 mV | ff_1v26_85c | 3.7 mV | extracted core |
| comparator tail at the -1 dBFS peaks | at least 50 mV | 90.69 mV | ss_bcs_1v14_85c | 40.7 mV | extracted core |
| bias cell alone after a 10 ms ramp | at least 0.5 uA | 3.686 uA | ss_1v14_0c | 3.19 uA | schematic (bias cell) |
| replica loop phase margin | at least 55 degrees | 79.15 | ss_1v14_85c | 24.2 | schematic (bias cell) |
| limit cycle, crossings | 1.5 to 3.5 MHz | 1.7417 and 2.9251 MHz | ff_wcs_1v26_0c and ff_bcs_1v14_85c | 0.242 and 0.575 MHz | extracted core |
| duty-cycle INL, crossings | at most 0.2% FS | 0.0138% | ss_bcs_1v14_85c | 0.186% | extracted core |
| differential phase margin, crossings | at least 55 degrees | 70.55 | ff_bcs_1v14_85c | 15.6 | extracted core |
| CMFB phase margin, crossings | at least 55 degrees | 65.4 | ff_bcs_1v14_85c | 10.4 | extracted core |
| replica loop phase margin, crossings | at least 55 degrees | 79.77 | ff_wcs_1v26_0c | 24.8 | schematic (bias cell) |
| DAC switch path, DC, pins at 0.5 V | at most 1000 Ohm | 912.9 Ohm | ss_bcs_1v14_85c | 87 Ohm | schematic (DAC) |
| op-amp unity-gain frequency in place | at least 25 MHz | 27.81 MHz | ss_1v14_85c | 2.81 MHz | extracted op-amp |
| model against transistors, frequency at -50% | at most 1% | 0.178% | ff_1v26_85c | 0.822% | model against the extracted core |
| model against transistors, frequency at +50% | at most 1% | 0.198% | ff_1v26_85c | 0.802% | model against the extracted core |
| tone codes, model against transistors, 20 codes | at most 3.4 LSB rms | 2.39 LSB | tt_1v20_27c | 1.01 LSB | model against the extracted core |

The headroom rows and the comparator tail at the -1 dBFS peaks hold at all five corners and three
crossings; the table gives the least over all eight. The limit cycle's mismatch samples span
1.6499 to 1.7378 MHz at ss_1v14_0c, 1.6379 to 1.7058 MHz at ss_1v14_85c and 2.8575 to 2.96 MHz at
ff_1v26_85c. The offset bench's 30 samples at tt_1v20_27c spread the limit cycle by 0.0247 MHz
(sigma, 1.19% of 2.0783 MHz), against 3.4% for the first cut's comparator. The hysteresis samples
span 163.62 to 179.56 mV at ss_1v14_0c and 218.69 to 232.67 mV at ff_1v26_85c. After 20 us at
+110% of full scale the integrator's outputs reach 909.1 mV from VCM at worst (outn at
ff_1v26_0c, 782.6 to 909.1 mV over the corners), and the recovery takes 1.531 us at ff_1v26_85c
to 3.41 us at ss_1v14_0c.

DRC and LVS are clean for both drawn blocks. The four planted faults were caught: two swapped
gate fingers of the op-amp's input pair by LVS (16 PMOS in the layout against 14), the Miller
capacitor without its nulling resistor by the differential phase margin (22.91 degrees at
ff_1v26_85c, every corner outside), the halved integrating capacitor by the limit-cycle row
(4.528 MHz at ff_1v26_85c, 2 of 5 corners outside), and a decoder frame counter that wraps at
32,001 by the decoder bench (239 failures). The halved capacitor moves the model's figures too
(design notes, "Real-number model"): in a `signoff sim` of the model bench at tt_1v20_27c with the
fault applied (commit bc175da, not a CI run) the fit read C = 0.6244 pF and the model's limit
cycle 3.5845 MHz against the transistors' 3.357 MHz.

Schematic and extracted figures of the limit cycle and both margins stand side by side in the
design notes ("Schematic and extracted, side by side").

## Model

The real-number model (`model/cowrie_model.sv`) stands for the modulator in runs too long for
transistors, and drives the same decoder RTL in Icarus. Between two edges of mod the loop is linear,
so the model writes the integrator's differential output x in closed form,

    C dx/dt = (u(t) + Vos + n(t)) / Ri - I_fb(mod) - k C x,    k = (1/Ri + 1/Rf) / (A0 C)
    I_fb = +(VREFP - VREFN) / Rf_low while mod is low, -(VREFP - VREFN) / Rf_high while it is high

and solves each crossing of centre ± h/2 by Newton's method from the straight line. mod changes a
loop delay later: the comparator's delay at the slope of x at the crossing, the rest of the loop
(the DAC's delay and what the block runs miss) and 1/(2 pi GBW) of the op-amp. Only mod's edges
advance simulation time, and only the decoder runs on the 256 MHz clock. The input-referred noise
moves each crossing by a Gaussian step of the integrated noise since the last crossing (variance
en^2/2 times the interval, over (Ri C)^2) divided by the slope, from a fixed seed. The input u(t)
is the sum of DC levels, a tone and a recorded waveform (time and voltage pairs, linear between
them, `waveform FILE` in the stimulus file).

Each parameter comes from a block run at the same corner, which the model bench (`benches/model.py`)
makes through signoff's header and netlists before it runs the model:

| parameter | block run |
|---|---|
| input path Ri (R and the 1 kOhm source) | DC, integrator network with its summing nodes held at 0.35 V, 100 mV across the input (`benches/model_network.sp`) |
| feedback path Rf_low, Rf_high (R, the DAC's Ron and the 100 Ohm reference pins) | DC, the same network and the DAC in each state |
| C | AC at 1 MHz from the output to the held summing node |
| A0 and GBW | the op-amp's loop gain in place (`benches/opamp_gbw.sp`), A0 taken at 1 kHz |
| hysteresis h and its centre | the comparator's slow triangle (`benches/comparator_hysteresis.sp`) |
| comparator delay | the comparator driven by ramps at 0.5 and 1.9 times the integrator's slope at zero input (`benches/model_delay.sp`), on each edge linear in the log of the slope between them and held beyond |
| rest of the loop delay | from the DAC's current against mod in the same runs, then fitted until the model's period at zero input is the transistors' (whole modulator, extracted core) within 1e-5 |
| offset Vos | the summing nodes' imbalance of the op-amp in the integrator at DC, times (1 + Ri/Rf) (`benches/model_offset.sp`) |
| noise density en | the integrator's input-referred noise over 20 Hz to 4 kHz (`benches/noise.sp`), as a white density of the same power in band |

The bench then runs the model and the whole modulator on transistors (extracted core) at -50%,
zero and +50% of full scale, and compares their duty cycles, and their frequencies at -50% and
+50% (the frequency at zero input is fitted, so it is not compared). It scores SNDR from one
record of 1024 codes of a 992.1875 Hz tone (127 cycles, a prime number, in the record) at
-1 dBFS, after eight codes of lead-in, with a Blackman-Harris window, the signal within five bins
of the tone, and noise and distortion from 20 Hz to 4 kHz, where the in-band bins of the DC and
signal lobes are counted at the mean density of the others. `make model CORNER=...` runs the same
bench at one corner. `tests/test_model.py` checks the model's period and duty against an ideal
modulator's, and its waveform input against its closed-form tone.

The tone bench fits the model at tt_1v20_27c in the same way, runs it on the bench's own input
(the tone and the same noise samples, the model's own noise off) and compares the 20 codes with
the transistors' code by code. The row's limit, 3.4 LSB rms, is what the clock quantization of
two decoders gives at a 3.5 MHz limit cycle once in a hundred records (design notes, "Tone codes
against the transistors"). The transistor tone reads below the model's because of that
quantization, which 20 codes do not average, and not because of an effect that the model misses
(design notes, "Transistor tone below the model's").

`make sndr-sweep` fits the model at tt_1v20_27c and at ff_1v26_0c, the corner with the lowest SNDR
in the model bench, and runs 1024 codes (2048 at 50 Hz) at each point, from -60 to 0 dBFS near
1 kHz and from 50 Hz to 3.9 kHz at -1 dBFS, each tone at the prime number of cycles in its record
nearest its nominal frequency, scored as the model bench scores its record. `doc/sndr_sweep.csv`
holds every point, its exact frequency and the commit whose sources it ran (af8855d). Every point
worked. At -1 dBFS and 992.1875 Hz it read 64.62 dB at tt_1v20_27c and 63.02 dB at ff_1v26_0c, the
model bench's own records. SNDR falls above 2 kHz, as the first-order alignment correction takes
its slope from the neighbouring codes: 59.68 and 60.57 dB at 2008 Hz, 47.60 and 50.26 dB at
2992 Hz and 39.84 and 41.43 dB at 3898 Hz. At 0 dBFS the peaks reach full scale and SNDR drops to
49.44 and 52.28 dB, with no OVER code.

## Decoder

The decoder keeps a frame tick every 32,000 clocks and closes each window on the first rising edge
of mod after a tick. A tick that finds the previous tick still waiting for an edge is a time-out:
its frame gives OVER with the code clamped by the level that mod held, and the open window is
dropped. The window opened by the first edge after a time-out, in a later clock, is partial and
also gives OVER, so every code without OVER spans a whole frame from edge to edge (design notes,
"Window rules").

| port | direction | function |
|---|---|---|
| clk | in | 256 MHz |
| rst_n | in | asynchronous assertion, synchronous release |
| mod | in | modulator output, through a two-flop synchronizer |
| code[12:0] | out | offset binary, 4096 at zero input |
| valid | out | one clock wide with each code |
| over | out | the frame timed out, or its window was partial |

decoder_tb (`benches/decoder_tb.sv`) runs the RTL in Icarus against a reference in the testbench,
which samples mod through two flops of its own and recounts N_high, N_total and D of every window
and every code and OVER from the same edges. It compares them bit for bit and counts every unknown
bit on code, valid and over after reset. Its 25 cases drive mod from the real-number model (+50%
with 300 us at +110%) and from edge lists: steps between 99.5% and 0.5% duty, a stall at +110%
between +50% waves, an edge on a tick with an older tick armed (after a time-out and with a window
open), the first edge after a time-out from one period before a tick to one period after it,
modulator periods of 128 and 142 clocks, reset asserted in the middle of a window, and four seeded
random waves.

decoder_flow (`flow/decoder_flow.py`) runs the stock OpenROAD flow on sg13g2_stdcell at 256 MHz
with the kit's slow and fast Liberty as its two corners and a 5% derate in the SDC, then times the
routed design at each corner with the flow's extracted parasitics (design notes, "Decoder flow").

## Layout

The op-amp (3752.5 um2) and the comparator (887.2 um2), as `make layout` draws them with Magic
from the kit's device generators, pictured by `make pictures` (KLayout, from the same GDS). DRC and
LVS are clean for both in the run above. The comparator's tail (24 fingers of 8u/1u) runs across
the top, the input pair and its dummies sit in their own well on t below it, and the latch is
mirrored about the centre line under the a and b tracks.

![cowrie_opamp](doc/cowrie_opamp_layout.png)

![cowrie_comparator](doc/cowrie_comparator_layout.png)

## Use

    make test                     # what CI runs: the tests, the layout and every signoff configuration
    make sim CORNER=ss_1v14_0c    # channel, tone and start-up at one corner
    make mc SEED=7                # the 30 mismatch samples of the offset bench with another seed
    make model CORNER=ss_1v14_0c  # block runs, fit and model at one corner (the model bench)
    make sndr-sweep               # long model spectra over amplitude and frequency, into doc/sndr_sweep.csv
    make convert INPUT=rec.wav    # a WAV record through the fitted model and the decoder RTL, into build/convert
    make flow                     # the decoder through the OpenROAD flow, in build/flow
    make layout                   # GDS of the drawn blocks under build/layout (never committed)
    make drc                      # signoff's DRC of each drawn block (also lvs and pex)
    make pictures                 # the layout pictures in doc/
    make datasheet                # doc/datasheet.md and its curves, from the last signoff run (RUN=build/signoff)

Each target makes the Python environment that it needs (`build/venv`) on first use, so these
commands work in a fresh clone with nothing but the tools below installed. `make model` leaves the
fitted parameters in `build/model/CORNER/spec/model/CORNER/model.params`. `make datasheet` needs a
whole run of every configuration (as `make test` leaves it) and the sweep's CSV, and stops with a
message when a part is missing.

### make convert

`make convert INPUT=record.wav CORNER=tt_1v20_27c` runs a WAV record through the real-number model
and the decoder RTL. It fits the model at the corner through `make model` first, and
`PARAMS=FILE`, a parameter file that `make model` wrote, skips the fit. Full scale of the WAV
(±1.0 in a float file, ±32768 in a 16-bit one, and likewise for every depth that scipy reads) is
±300 mV differential, after `GAIN`, a factor (`GAIN=0.5`) or a number of dB (`GAIN=-6dB`). A
record of more than one channel needs `CHANNEL=N`, counted from 1. The model's input is the
record's samples at their own rate, linear between them, with the first sample held before the
record and the last after it. Input beyond full scale converts and gives OVER codes.

| output | contents |
|---|---|
| `build/convert/NAME.wav` | one 16-bit mono sample a code at 8 kS/s, (code − 4096) × 8, so code 0 is −32768, 4096 is 0 and 8191 is 32760 |
| `build/convert/NAME.png` | the record and the codes in mV on one time axis, each code drawn across its frame, OVER codes marked |
| printed line | the count of codes, the count of OVER codes and the record's peak in dBFS after the gain |

`OUTPUT=STEM` writes `STEM.wav` and `STEM.png` instead. Sample n of the output is the code of the
frame from n × 125 us to (n + 1) × 125 us of the record. Each stall beyond full scale leaves one
frame without a code, which holds the code before it and is counted in the printed line. A file
that is not a readable WAV, has no samples, or has more than one channel and no `CHANNEL` stops
before the fit with a message and a non-zero exit, and nothing is written.

The record is split into `JOBS` pieces (4, and at most the cores that `nproc` gives) that run side
by side, because the decoder's 256 MHz clock costs about 1.4 CPU s a simulated ms in Icarus (6.7 s
for a 4.8 ms run of the model with the decoder, timed while `tools/convert.py` was written). Each
piece is a run of its own, with reset released at 1 us and four lead-in frames before its first
kept frame, shifted by whole frames so that its frame grid and clock phase fall on the record's.
A code is placed on its frame by the time it leaves the decoder (one frame earlier for a code sent
by a time-out), and the pieces' codes are joined in order. The model's noise is seeded by `SEED`
(7) in the first piece and by `SEED` plus its index in the others. Only the first piece gives
exactly the codes of one long run, because the limit cycle never forgets its phase; the others
differ from it as a change of seed does (design notes, "A long record cannot be joined exactly
from pieces").

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. `make test` runs `signoff run` on every configuration in `signoff/`: `cowrie.toml` (the specification's rows at its five corners, on the extracted core), `crossings.toml` (the project's own rows at three corners where transistors and passives are skewed apart), `cowrie_opamp.toml` and `cowrie_comparator.toml` (DRC, LVS, extraction and one row on each drawn block). Its last line decides: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that every failing item stands in `signoff/pending`. |
| ngspice 45 with XSPICE | every bench, with the kit's PSP, r3_cmc and cap_cmim models |
| Icarus Verilog | the decoder inside the transistor runs, through ngspice's d_cosim; the real-number model with the decoder; the decoder's testbench |
| Yosys and OpenROAD (OpenROAD-flow-scripts) | the decoder from RTL to a routed layout on sg13g2_stdcell (`flow/`), with Yosys reading SystemVerilog through its built-in read_slang |
| Magic | draws the op-amp and the comparator from the kit's device generators (`layout/*.tcl`); signoff's LVS and extraction use it too |
| KLayout (Python module) | adds the poly resistors' EXTBlock to the GDS (`layout/extblock.py`) and draws the layout pictures (`layout/picture.py`); signoff's DRC runs the kit's KLayout deck |
| Netgen | signoff's LVS comparison |
| Python 3 with numpy, scipy, matplotlib and pytest | the measurement package `cowrie_meas`, the benches' scripts, the model's fit, the datasheet and their tests |

The first target that needs Python makes `build/venv` from the machine's `python3`, with numpy,
scipy, matplotlib, pytest and klayout, and every recipe runs with that venv first on its path.
`.ci/run` checks that the tools above are on the path and then calls `make test`.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: `cowrie_bias`, `cowrie_opamp`, `cowrie_comparator`, `cowrie_dac` (leaf cells), `cowrie_integrator`, `cowrie_modulator` |
| `layout/` | Magic Tcl scripts of the drawn blocks, the EXTBlock step and the picture script |
| `rtl/cowrie_decoder.sv` | the decoder |
| `model/` | the real-number model of the modulator (`cowrie_model.sv`), its testbench with the decoder (`cowrie_model_bench.sv`) and the SNDR sweep (`sweep.py`) |
| `flow/` | the decoder's OpenROAD flow: configuration, constraints, per-corner timing and the script that runs it and reads its reports |
| `benches/` | ngspice decks and their scripts, the model bench and its block decks (`model*.sp`, `model.py`), the decoder's testbench (`decoder_tb.sv`) and its monitor in the transistor runs, the runner of segments and reruns, and the thermal noise source of the channel and tone runs (`thermal.py`) |
| `cowrie_meas/` | duty cycle, frequency, INL, offset, sine fit, spectrum and SNDR, loop margin and readers for ngspice and decoder output |
| `signoff/` | the locked limits, the configurations, the headroom rows that `cowrie.toml` and `crossings.toml` both include (`headroom.rows.toml`), and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds test inputs that the project writes, and `tests/faults/` the planted faults |
| `tools/` | `datasheet.py`, the generator of the datasheet; `clock_lock.py`, how often a steady input meets a clock-locked period, for an ideal modulator with and without the white noise floor |
| `tools/convert.py` | the converter of `make convert`, which runs a WAV record through the model and the decoder RTL (its test records and their generator are in `tests/cases/convert/`) |
| `doc/` | the datasheet and its curves (generated), the SNDR sweep's CSV (generated), design notes, the design review and the layout pictures |

## CPU time

The CI run quoted above (commit 0537c1e, a clean clone, eight cores of an Intel Xeon at 2.0 GHz)
took 5,635 s of wall time (94 minutes) inside `.ci/run`, and 41,231 s of user and 449 s of system
CPU time, as `times` reports them for everything that `.ci/run` waited for. That is over the 90
minutes of the budget. The run of commit 4df7bba on the same machine, with the same benches and
figures, took 6,311 s of wall time and 46,093 s of user CPU time, so a run here varies by about 12%.
The CI run of commit 3b35ca1, with the same benches and the same figures on the machine of that
landing, took 3,208 s of wall time (53 minutes) and 23,105 s of user and 341 s of system CPU time,
so the same work cost 1.8 to 2 times the user CPU time on this machine. That run was above the
21,576 s of user CPU time of the run of commit 7c1e95f, which lacked the model's 1024-code record,
its fit of the loop delay and the fit and model runs of the tone bench. With every core loaded, the
model bench ran for 433 to 546 s a corner, the tone bench for 3,571 s, the decoder's flow for 586 s
and decoder_tb for 104 s in the run of commit 0537c1e (251 to 295 s, 1,970 s, 316 s and 57 s in that
of commit 3b35ca1), as the times of their run folders' first and last files give them. On the
machine of the earlier landings, `signoff sim` runs at tt_1v20_27c of the model bench took 280 s of
user CPU time (tree of commit 06609c7) against 145 s on commit 0002a69, and of the tone bench
7,295 s with its fit and model runs against 6,898 s without them (both with other runs on the machine).
There the run of commit 7c1e95f took 2,952 s of wall time, and a second run of the same figures
(commit 1771d80) 3,129 s with 22,768 s of user CPU time, so the wall time of a run on one machine
varies by about 6%.

The decoder runs inside the transistor runs, so its cost was measured before the long benches
were written (commit 10dc036, schematic core, while a CI run loaded all eight cores): a 20 us slice
of the channel bench at tt_1v20_27c took 13.6 CPU s without the decoder and 14.8 CPU s with the
decoder, its 256 MHz clock and the mod bridge, which is 678 and 739 CPU s a simulated ms. The
decoder adds 9%, because the clock is an XSPICE digital source whose edges add no analog time
points. This slice was not timed again with the extracted core.

What holds the time step: the edges of mod. Each edge takes about 140 time points (the comparator's
approach and regeneration, its output inverters and the DAC's two skewed drives, then the op-amp
settling), so a 2 MHz limit cycle costs about 330 accepted points a simulated us, and a maximum
step of 10 ns adds little (design notes, "Edges hold the time step"). At zero input, where the
limit cycle is fastest, a 40 us slice of the channel deck at tt_1v20_27c (extracted core, commit
4d6213e, with the decoder) took 718 accepted and 316 rejected points a simulated us, and 5.7 CPU s
a simulated us with six runs on the eight cores; 60 us of the same deck at +80% of full scale
(0.79 MHz, without the decoder, run alone) took 1.07 CPU s a simulated us. The extracted core
costs 60% more a point than the schematic, because signoff's extraction keeps every finger as a
device (70 devices against 40), and the DAC's break-before-make drive about 40% more.

Where it goes: the channel simulates 0.7 ms a corner (five one-level segments of 139 us, 12 us of
each before the decoder's first tick), 3.5 ms in all; the tone 3.57 ms (four segments of 892 us,
20 scored codes, with a 2 ns maximum step); the DC steps 163 us at eight corners; the limit cycle,
start-up, offset and crossings the rest, about 10 ms of the extracted modulator in all, plus
reruns. Levers that remain: merging parallel fingers in the extracted netlists (signoff's
extraction keeps each finger; an extraction of the project's own would have to match the
schematic and hold Magic's capacitance), a maximum step matched to the comparator's regeneration only
around its edges (which ngspice cannot set by itself), and fewer, longer segments, which trade
wall time for CPU time.

The tone segments run at niceness 0 and the other long runs at 10, because signoff starts the tone
last and its four segments set the wall time once they start.
