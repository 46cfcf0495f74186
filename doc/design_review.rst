Design review
=============

The plan of the channel was reviewed before design work began, by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete cases through it by hand
and with a behavioural model of an ideal modulator. A second review of the plan, also by reading,
added two cases (14 and 15 below). Every case that held was fixed in the plan unless its line says
otherwise, and no limit was eased.

The last column gives the state of the covering test in the CI run named in the README's table of
results, with the core (op-amp and comparator) extracted unless the line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - At -1 dBFS and 1 kHz an edge-aligned window starts up to one modulator period after its tick,
       and that period is 4.9 times the zero-input period at the signal peak. The window centre
       moves with the signal, which gave 57.8 dB at 1.93 MHz in the behavioural model.
     - serious
     - The decoder counts each tick-to-edge delay D and moves each code to the nominal instant by
       first-order interpolation between neighbouring codes, at one frame of latency.
     - model SNDR row, the tone bench, the SNDR sweep
     - met: the model's SNDR is 63.02 dB worst at ff_1v26_0c (63.02 to 65.13 dB over the five
       corners, 1024 codes at 992.1875 Hz) and the tone 61.25 dB at tt_1v20_27c with 20 codes and
       the circuit's white noise floor (CI run of commit 3b35ca1). The sweep (model, ``make
       sndr-sweep`` of the sources of commit af8855d) reads 64.62 and 63.02 dB near 1 kHz
       (tt_1v20_27c, ff_1v26_0c), and shows what the first-order correction leaves above 2 kHz:
       39.84 and 41.43 dB at 3898 Hz
   * - 2
     - A constant-gm comparator tail over-corrects the temperature, so the limit cycle spreads from
       1.58 to 3.92 MHz over the corners.
     - serious
     - The comparator tail is a replica of the feedback current, (VREFP - VREFN)/R in rhigh.
       Corners ss_1v14_85c and ff_1v26_0c were added.
     - limit_cycle and startup frequency at five corners
     - met, 1.6705 MHz at ss_1v14_85c to 2.9042 MHz at ff_1v26_85c for both benches, and 1.7417 to
       2.9251 MHz at the crossings (CI run of commit 3b35ca1)
   * - 3
     - The 1 kOhm source adds to the transistor input path only, so a model with one R reads +50%
       about 0.35% of full scale low at ff_1v26_85c.
     - serious
     - The model holds the input-path and feedback-path resistances apart.
     - model agreement rows
     - met: the model's duty against the extracted core's differs by at most 0.0239% of full scale
       at -50% (ff_1v26_85c), 0.0192% at zero (ss_1v14_85c) and 0.0504% at +50% (ff_1v26_85c),
       against 0.25% (CI run of commit 3b35ca1). The fit holds Ri and Rf apart (201.021 and
       200.526 kOhm at tt_1v20_27c, the source in Ri only)
   * - 4
     - Windows closed on falling edges change no code beyond quantisation, so that planted logic
       fault catches nothing.
     - serious
     - The decoder bench compares N_high, N_total, D, CODE and OVER bit-exactly with a recount, and
       the logic fault becomes a frame counter that wraps at 32,001.
     - decoder_tb in every case, and the decoder_frame_counter fault
     - met: 0 failures and 0 unknown outputs in 25 cases, and the frame counter that wraps at
       32,001 gave 239 failures (CI run of commit 3b35ca1)
   * - 5
     - PMOS flicker noise in the kit is about four times the plan's estimate, so a pair sized for
       offset alone gives 45 to 50 uVrms at 85 C.
     - moderate
     - Input devices of about 60 um2 (40u/1.5u in four fingers).
     - noise at five corners
     - met, 25.65 uVrms worst at ss_1v14_85c, a .noise estimate (CI run of commit 3b35ca1)
   * - 6
     - A channel run of 5 levels in 1.25 ms closes 8 windows, and one level's only window spans a
       step.
     - moderate
     - Two lead-in frames, steps at mid-frame, 1.4 ms, and only windows wholly inside a level are
       scored.
     - channel
     - met at every corner, 0.0435% of full scale worst at tt_1v20_27c (CI run of commit 3b35ca1)
   * - 7
     - A gate in series with each input resistor varies its Ron with the signal, and short DAC gates
       fail to pass 0.5 V at ss_1v14_0c.
     - moderate
     - No switch in the input path. DAC NMOS at L = 0.5 um, 7 um wide, about 750 Ohm at 0.5 V at
       ss_1v14_0c.
     - dc_steps, DC Ron sweep of the DAC
     - met, 0.0079% of full scale worst at ss_1v14_85c; the DAC's Ron is a row of the crossing runs,
       912.9 Ohm at ss_bcs_1v14_85c (CI run of commit 3b35ca1)
   * - 8
     - A window opened by a time-out tick is not edge-aligned, so the first code after an
       over-range is 0.32% off with no flag.
     - moderate
     - After a time-out OVER is asserted with a clamped code at every tick until an edge comes, and
       the next window opens only on a rising edge.
     - decoder_tb over_range (+50%, a stall at +110% with three time-outs, then +50%) and the ten
       exit cases (the first rising edge after a stall from one period before a tick to one
       period after it)
     - met: over_range (40 checks), model_over_range (50) and the ten exit cases gave 0 failures
       (CI run of commit 3b35ca1). With the same RTL, the ``signoff sim`` of commit 4b2d88b showed
       8191 with OVER at each time-out, the partial window after the stall with OVER and then codes
       without OVER, all equal to the recount
   * - 9
     - The stability bench has no DC path around the integrator, and its loop gain crosses 0 dB
       twice.
     - moderate
     - A 1 GH inductor across each capacitor, returned around VCM, and the margin is read at the
       one falling crossing above 1 MHz. The bench fails when there is not exactly one.
     - stability
     - met, 69.88 degrees differential and 65.64 degrees CMFB worst at ff_1v26_85c (CI run of commit
       3b35ca1). The CMFB loop closes inside the op-amp, so its gain is read from the response to
       VCM instead of a Tian break (design notes)
   * - 10
     - With a W ratio of 2 the comparator needs 220 mV of overdrive, and at ss_1v14_0c its tail
       keeps 0.12 V against the 0.15 V it needs.
     - moderate
     - W ratio 3 or more (4 since finding 26), and the input pair's bulk tied to its common
       source. The first cut left 0.232 V across the tail at ss_1v14_0c.
     - comparator_tail at every corner and crossing
     - met, the comparator tail keeps 90.69 mV over vdsat at the -1 dBFS peaks at ss_bcs_1v14_85c
       and 146.34 mV or more at the five corners (CI run of commit 3b35ca1)
   * - 11
     - If the 256 MHz clock edges become analog breakpoints, the tone takes about 60 minutes.
     - moderate
     - The clock is a digital source and adds no analog time point. A 20 us slice was timed with and
       without the decoder.
     - the CPU record in the README, the CI wall time
     - recorded in the README (the decoder added 9% to a 20 us slice, measured at commit 10dc036 on
       the schematic core); the CI run of commit 3b35ca1 took 3,208 s of wall time
   * - 12
     - A tone record of 16 frames scores about 14 codes, which spreads SINAD by about 1.9 dB.
     - moderate
     - 20 or more scored codes in 3 ms.
     - tone
     - met, 20 codes scored, 61.25 dB (CI run of commit 3b35ca1)
   * - 13
     - The plan's own CPU table adds to about 80 CPU-minutes before layout and faults.
     - minor
     - Benches run side by side on 8 cores, and the wall time is recorded.
     - CI wall time
     - recorded in the README: 3,208 s (53 minutes) of wall time and 23,105 s of user CPU time (CI
       run of commit 3b35ca1)
   * - 14
     - Input steady at +98% of full scale, then zero just after a window closes, gives a corrected
       code of 8235, which wraps to 43 in 13 bits with OVER low.
     - serious
     - The corrected code is computed with two more bits and saturated to 0 and 8191.
     - decoder_tb steps_95_to_5, steps_995_to_005 and step_98_to_zero
     - met: steps_95_to_5, steps_995_to_005 and step_98_to_zero gave 0 failures in 46, 46 and 31
       checks (CI run of commit 3b35ca1). With the same RTL, the ``signoff sim`` of commit 4b2d88b
       showed the corrected codes next to those steps limited to 8191 and 0, equal to the recount
   * - 15
     - A supply ramp of 20 us injects enough current through the bias nodes to start the
       constant-gm cell even if its start-up branch is too weak, so the start-up rows cannot show
       that the cell starts by itself.
     - moderate
     - The bias cell alone is run with a 10 ms supply ramp from the zero-current state at every
       corner. Without its start-up branch the cell stays at zero current at ss_1v14_0c in this
       run, so the run does test the branch.
     - bias_ramp, a row of the project's own configuration
     - met, 3.686 uA worst at ss_1v14_0c (CI run of commit 3b35ca1)


The stretch SNDR row of 64 dB stays out of reach until the fine delay-line interpolator is built,
and SNDR falls to about 50 dB at 3 kHz with the first-order correction. Both are stated in the plan
and are not faults of it.

Review of the first cut
-----------------------

The first cut was read as a design review, its netlists, benches, measurement code, decoder and
pending list, with short single-thread runs where a number was needed. Findings 21 and 25 belong to
the decoder bench and the model, which are built after this table's run.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 16
     - The input pair's n-well hangs on ``tail``, and no model carries its capacitance. With
       100 fF on ``tail`` and small loads elsewhere standing for extraction, the CMFB margin fell
       to 53.0 degrees at ff_1v26_85c.
     - serious
     - Every PMOS well of the op-amp on VDDA, CMFB sense pairs in moderate inversion for less loop
       gain, and a larger Miller capacitor. Both margins are above 62 degrees at the fast corners
       on the schematic.
     - stability at every corner, extracted; the shift is in the design notes
     - met, 69.88 and 65.64 degrees at ff_1v26_85c, extracted (CI run of commit 3b35ca1); 72.17 and
       69.58 degrees on the schematic (design notes)
   * - 17
     - The limit cycle at ss_1v14_0c, 1.589 MHz on the schematic, falls to about 1.56 MHz with
       routing capacitance, close to the 1.5 MHz limit.
     - serious
     - The range is centred on the extracted core. The comparator resized against mismatch
       (finding 26) also tracks the replica current better, which narrowed the range to a spread
       of 1.74, and 1.25 pF integrating capacitors centre it (design notes).
     - limit_cycle and startup at every corner and crossing, extracted
     - met, 1.6705 to 2.9042 MHz over the corners and 1.7417 to 2.9251 MHz at the crossings (CI run
       of commit 3b35ca1), 11.4% and 17.0% inside the ends, so the 8% aim is met; the 30 mismatch
       samples of each slow corner stay 9.2% or more above 1.5 MHz
   * - 18
     - The DAC makes before it breaks at a rising edge of mod, and the channel run at
       ss_1v14_85c stops at 0.970168 ms with "timestep too small".
     - serious
     - Skewed gate drivers open one side before the other closes (102 ps or more at every
       corner), with 100 fF on each feedback node. The overlap was not the cause of the stop. A
       step about as long as the comparator's regeneration time constant, at the onset of
       regeneration, leaves Newton's matrix nearly singular; no iteration count or smaller step
       recovers, because the kit's compiled models restart from the last iterate (design notes).
       Such stops remain rare events, so the long benches rerun a stopped run at once with other
       time points (2 ns and 5 ns maximum steps, Gear and trapezoidal) and print the count.
     - channel at ss_1v14_85c
     - open: no run stopped in the CI run of commit 3b35ca1, and none was rerun; stops were seen in
       earlier runs (a channel segment at ss_1v14_0c at 25.6 us in the run of d6f5eb5, a tone
       segment at 843.996 us in the run of 4d6213e), and the runner's reruns work round them without
       removing their cause
   * - 19
     - 655 time points a simulated us at tt_1v20_27c, and 13,759 CPU s for the first cut's CI run
       before extraction.
     - moderate
     - Edges hold the step (design notes). Shorter offset and DC-step records, each checked
       against the longer one; the tone in four segments and the channel in five one-level
       segments, side by side; the decoder's first window at the release of reset, 12 us into
       each run, instead of a frame later. The extracted core costs 60% more a time point.
     - CPU record in the README
     - met for wall time, open for CPU time: 3,208 s (53 minutes) of wall time and 23,105 s of user
       CPU time in the CI run of commit 3b35ca1, against 75 minutes and 10,000 s; what holds the
       step and the levers that remain are in the README
   * - 20
     - Corrected codes next to a step move by up to 4 codes, as large as the channel figures.
     - moderate
     - The channel scores each window's duty before the correction (high over total clocks,
       logged by the testbench monitor with the window's edges).
     - channel
     - met: the channel scores the counted duty of windows at a constant level, 0.0435% of full
       scale worst at tt_1v20_27c (CI run of commit 3b35ca1, with the circuit's white noise floor)
   * - 21
     - A rising edge in the same clock as a tick, while an older tick is still armed, leaves the
       new tick armed, so the next edge closes a one-period window and emits it without OVER.
     - moderate
     - A tick that finds an older tick armed ends its frame as a time-out (OVER, clamped by the
       level held before that clock), drops the open window and stays armed, and an edge in the
       same clock takes it with a delay of zero and opens a whole window. The window opened by
       the first edge after a time-out carries OVER, so every code without OVER spans a whole
       frame (design notes).
     - decoder_tb meet_after_timeout, meet_with_window_open, review_stall_then_70 and the ten
       exit cases
     - met: the 13 cases gave 0 failures (CI run of commit 3b35ca1). With the same RTL, the
       ``signoff sim`` of commit 4b2d88b showed the review's case giving the time-out's 0 with OVER
       and then 5734 without OVER; the decoder before the fix failed 14 of the 24 cases then in the
       bench, with 39 failures
   * - 22
     - The tone's SINAD divides the fit residual by N and reads 0.7 dB high with 20 codes.
     - minor
     - The residual is divided by its degrees of freedom (N - 3).
     - tone; a test of the fit on 4000 records with known noise
     - met: the fit's tests pass in the same run; the tone read 61.25 dB with 20 codes (CI run of
       commit 3b35ca1)
   * - 23
     - The replica loop in cowrie_bias has no stability bench.
     - minor
     - The loop is a subcircuit of its own, broken at g by a Tian probe, with a row of 55 degrees
       at every corner.
     - bias_loop, a row of the project's own configuration, and the crossing runs
     - met: 79.15 degrees or more at every corner and 79.77 degrees or more at the crossings (CI run
       of commit 3b35ca1)
   * - 24
     - Saturation margins of 46 to 86 mV on the comparator tail, the op-amp's loads and the bias
       sink, and a design note that gave 0.28 V for 0.232 V.
     - minor
     - The note is corrected. The comparator tail runs at a third of its density, the replica
       amplifier's loads are wider, and the CMFB sense pairs sit in wells on their common source.
     - headroom and comparator_tail at every corner and crossing
     - met: every margin of headroom and comparator_tail is a row of 50 mV at every corner and
       crossing; the least are 53.73 mV (bias sink, ff_1v26_85c), 56.15 mV (CMFB tails,
       ss_bcs_1v14_85c) and 61.82 mV (op-amp loads, ff_1v26_85c) (CI run of commit 3b35ca1)
   * - 25
     - The pending reason for the SNDR row says that the 64 dB stretch also needs the fine
       delay-line interpolator, which no run shows.
     - minor
     - The reason is to give only what stands (the model bench is not built), and the stretch
       figure is to be recorded once the model runs.
     - signoff/pending
     - met: the SNDR row is met and its pending row is gone; the 64 dB stretch row reads 63.02 dB
       at ff_1v26_0c and 63.20 dB at ff_1v26_85c, and 64.62 to 65.13 dB at the other corners (CI run
       of commit 3b35ca1), and the stretch gates nothing


Review of the drawn core
------------------------

The landing that drew and extracted the op-amp and the comparator was read as a design review: its
netlists, layout scripts, configurations, benches, the noise source of the channel and tone runs,
the planted faults, the pending list and the documents. Short single-thread runs of the offset
bench's decks with the kit's mismatch models, and the 30 mismatch samples of a clean-clone CI run,
supplied the numbers.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 26
     - The 30 fixed-seed samples of the offset bench spread the zero-input limit cycle by 3.4%
       (sigma) at tt_1v20_27c, and at ss_1v14_0c two of them fall below 1.5 MHz (1.4463 and
       1.4839 MHz). The hysteresis row is judged without mismatch.
     - serious
     - The latch and the tail of the comparator have four times the width and current, the latch
       runs at 2 um in 4u unit fingers with a W ratio of 4, the pair is 9.8u/1u, and the
       integrating capacitors are 1.25 pF to re-centre the range (design notes). Rows of the
       project's own with 30 samples, every sample inside: the limit cycle at ss_1v14_0c,
       ss_1v14_85c and ff_1v26_85c and at the crossing ff_bcs_1v14_85c, and the hysteresis at
       ss_1v14_0c and ff_1v26_85c. The offset bench, which these samples run, goes through the
       runner that reruns a stopped run.
     - limit_cycle_mismatch in both configurations, comparator_hysteresis_mismatch
     - met: the limit cycle's 30 samples span 1.6499 to 1.7378 MHz at ss_1v14_0c, 1.6379 to 1.7058
       MHz at ss_1v14_85c, 2.8575 to 2.96 MHz at ff_1v26_85c and 2.8782 to 2.9818 MHz at
       ff_bcs_1v14_85c, with a sigma of 0.0247 MHz (1.19%) at tt_1v20_27c against 3.4% before; the
       hysteresis samples span 163.62 to 232.67 mV (CI run of commit 3b35ca1)
   * - 27
     - The state column of this table gave figures of runs other than the one that it names.
     - moderate
     - The column is rewritten from the report of the CI run that the README's table names, and
       the replica loop's margin is run at the crossings.
     - reading this table against that run's report
     - met: this column was rewritten from the report of the CI run of commit 3b35ca1, each figure
       read against that run's report and logs
   * - 28
     - Headroom is not judged where it is tightest: the headroom bench runs at no crossing and has
       no row, and the comparator tail at the -1 dBFS peaks is judged only at the crossings.
     - moderate
     - headroom and comparator_tail run at every corner and crossing, each margin with a row of
       50 mV. The row failed at ss_bcs_1v14_85c, where the CMFB tails kept 24.8 mV, and the CMFB
       sense pairs now sit in wells on their common source (design notes).
     - the headroom and comparator_tail rows
     - met at every corner and crossing, 53.73 mV least (CI run of commit 3b35ca1)
   * - 29
     - The comparator pair's n-well is on t, and neither the models nor the extraction carry its
       junction to the substrate.
     - minor
     - Estimated once outside CI: 23 fF and 46 fF from t to ground moved the extracted limit cycle
       at ss_1v14_0c by less than 0.01% (design notes), so the centring keeps no room for it.
     - design notes
     - closed by the run in the design notes
   * - 30
     - The locked descriptions of the channel and tone rows did not say what their benches
       measure.
     - minor
     - The project's copy of the lock is taken again from the shared lock.
     - signoff's lock comparison
     - met: signoff's lock check passes (CI run of commit 3b35ca1)
   * - 31
     - No run shows the channel leaving over-range on transistors.
     - moderate
     - An over-range bench at every corner: +110% of full scale for 20 us, then +50%, with a row
       of the project's own on the time until every period's duty is within 0.1% of its steady
       value (at most 10 us), and the peak integrator output printed beside it.
     - overrange_recovery
     - met, 3.41 us worst at ss_1v14_0c, with the integrator's outputs at most 909.1 mV from VCM
       (ff_1v26_0c) (CI run of commit 3b35ca1)


Review of the model, the logic and the matched comparator
---------------------------------------------------------

The landings that resized the comparator for matching and built the model, the decoder's bench
and flow, the sweep and the datasheet were read as a design review: the comparator's netlist and
layout, the model and its fit, the decoder RTL and its bench, the flow, the measurement code and
the documents. Short runs of the model with the decoder in Icarus, ideal modulator edges through
the decoder RTL, and a zero-delay gate-level simulation of the routed decoder whose activity
OpenSTA read supplied the numbers. Findings 34 to 38 are fixed by the decoder's low-power and
over-range work that follows this landing, and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 32
     - The SNDR row scored one record of 256 codes at exactly 1000 Hz (fs/8, 32 cycles), with one
       seed, and left the noise of the DC and signal lobes out of the noise, about 0.6 dB high.
     - serious
     - One record of 1024 codes of a tone of 127 cycles (992.1875 Hz); the in-band bins of the DC
       and signal lobes counted at the mean density of the others; the sweep at prime cycle counts
       near its frequencies, regenerated.
     - sndr row at every corner; the test of ``sndr_db`` on 400 records of 256 codes with
       Gaussian noise of known power; ``make sndr-sweep``
     - met: 63.02 dB worst at ff_1v26_0c, 63.02 to 65.13 dB over the
       five corners, against 63.42 to 65.14 dB with the old record (CI run of commit 3b35ca1); the
       test of ``sndr_db`` passes in the same run; the sweep was regenerated (sources of commit
       af8855d), every point worked
   * - 33
     - Nothing tied the model to the transistors' dynamics. Its limit cycle ran 2.8% to 3.9% fast,
       and the transistor tone (61.25 dB over 20 codes) fell below every model record.
     - serious
     - The rest of the loop delay is fitted to the transistors' period at zero input, and the
       comparator's delay follows the integrator's slope from block runs at two slopes. Rows on the
       frequency at -50% and +50% (1%), and the tone bench runs the fitted model on its own input
       and compares the codes (3.4 LSB rms, from the clock quantization of two decoders). The gap
       is the decoder's clock quantization, which 20 codes do not average (design notes).
     - model_frequency_minus50, model_frequency_plus50, model_tone_agreement
     - met: the frequency at -50% and +50% agrees within 0.178% and
       0.198% (ff_1v26_85c), and the tone's codes differ by 2.39 LSB rms, at most 5 LSB, against
       3.4 (CI run of commit 3b35ca1); the cause of the gap is in the design notes
   * - 34
     - All of the decoder's about 405 flip-flops run on the free-running 256 MHz clock: 11.7 mW at
       the typical Liberty from simulated activity, about 135 times the analog power.
     - serious
     - Only the synchronizer and the frame counter's low bits on every clock, the rest behind the
       kit's clock-gating cells, with a power row from simulated activity: the decoder's low-power
       work that follows.
     - a decoder power row, to come with that work
     - open
   * - 35
     - A stall shorter than a frame, or one that ends a few clocks before a tick, gives clipped or
       single-period windows without OVER.
     - moderate
     - OVER on a window with one level held longer than a full-scale pulse, or of a length far
       from a frame: the decoder's over-range work that follows.
     - decoder_tb cases, to come with that work
     - open
   * - 36
     - The first code after reset and each code next to an OVER frame leave without the alignment
       correction and without a flag.
     - moderate
     - A one-sided correction or a flag of its own: the decoder work that follows.
     - a decoder_tb case, to come with that work
     - open
   * - 37
     - decoder_tb's reference recounts with the decoder's own rules, so the correction's sign and
       scale are checked only against themselves.
     - moderate
     - Codes from an ideal modulator's edges against the exact tick-to-tick average of the input:
       the decoder work that follows.
     - a test against the ideal reference, to come with that work
     - open
   * - 38
     - The flow times the decoder and reports power at the slow and fast Liberty only, with
       OpenSTA's default activity.
     - minor
     - Timing at the typical Liberty too, and power from simulated activity: the decoder work that
       follows.
     - decoder_flow
     - open
   * - 39
     - The CI run of commit 7c1e95f used 21,576 s of user CPU time, which a machine of two cores
       cannot land within 120 minutes.
     - moderate
     - Find where the CPU goes, bench by bench, and take it down from the cause. Not taken up in
       this landing, which adds the model's fits to the tone bench and a longer model record.
     - CI CPU time in the README
     - open: 3,208 s of wall time and 23,105 s of user CPU time in the CI
       run of commit 3b35ca1
   * - 40
     - The documents read the typical-only power row as a worst case over corners (142.15 uW at
       ff_1v26_85c) and gave VREFP a third of its current.
     - moderate
     - Typical only stated, every corner's power listed, VREFP given 0.45 V/R.
     - datasheet power table
     - met (CI run of commit 0537c1e)
