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
     - tone met, 64.6 dB at tt_1v20_27c. Model and sweep not built yet.
   * - 2
     - A constant-gm comparator tail over-corrects the temperature, so the limit cycle spreads from
       1.58 to 3.92 MHz over the corners.
     - serious
     - The comparator tail is a replica of the feedback current, (VREFP - VREFN)/R in rhigh.
       Corners ss_1v14_85c and ff_1v26_0c were added.
     - limit_cycle and startup frequency at five corners
     - met, 1.589 MHz at ss_1v14_0c to 3.276 MHz at ff_1v26_85c, both benches
   * - 3
     - The 1 kOhm source adds to the transistor input path only, so a model with one R reads +50%
       about 0.35% of full scale low at ff_1v26_85c.
     - serious
     - The model holds the input-path and feedback-path resistances apart.
     - model agreement rows
     - not built yet (model)
   * - 4
     - Windows closed on falling edges change no code beyond quantisation, so that planted logic
       fault catches nothing.
     - serious
     - The decoder bench compares N_high, N_total, D, CODE and OVER bit-exactly with a recount, and
       the logic fault becomes a frame counter that wraps at 32,001.
     - decoder_tb, logic fault
     - not built yet (decoder_tb). N_high, N_total and D are held in named registers.
   * - 5
     - PMOS flicker noise in the kit is about four times the plan's estimate, so a pair sized for
       offset alone gives 45 to 50 uVrms at 85 C.
     - moderate
     - Input devices of about 60 um2 (40u/1.5u in four fingers).
     - noise at five corners
     - met, 25.7 uVrms worst at ss_1v14_85c (schematic .noise estimate)
   * - 6
     - A channel run of 5 levels in 1.25 ms closes 8 windows, and one level's only window spans a
       step.
     - moderate
     - Two lead-in frames, steps at mid-frame, 1.4 ms, and only windows wholly inside a level are
       scored.
     - channel
     - met at four corners, 0.042% of full scale worst. Not measured at ss_1v14_85c, where ngspice stopped with "timestep too small" (listed as pending)
   * - 7
     - A gate in series with each input resistor varies its Ron with the signal, and short DAC gates
       fail to pass 0.5 V at ss_1v14_0c.
     - moderate
     - No switch in the input path. DAC NMOS at L = 0.5 um, 7 um wide, about 750 Ohm at 0.5 V at
       ss_1v14_0c.
     - dc_steps, DC Ron sweep of the DAC
     - met, 0.0091% of full scale worst at ff_1v26_0c. The Ron sweep was run once outside CI (748 Ohm at 0.5 V, ss_1v14_0c).
   * - 8
     - A window opened by a time-out tick is not edge-aligned, so the first code after an
       over-range is 0.32% off with no flag.
     - moderate
     - After a time-out OVER is asserted with a clamped code at every tick until an edge comes, and
       the next window opens only on a rising edge.
     - decoder_tb over-range case
     - built in the decoder, not yet tested (decoder_tb)
   * - 9
     - The stability bench has no DC path around the integrator, and its loop gain crosses 0 dB
       twice.
     - moderate
     - A 1 GH inductor across each capacitor, returned around VCM, and the margin is read at the
       one falling crossing above 1 MHz. The bench fails when there is not exactly one.
     - stability
     - met, 62.0 degrees differential and 57.7 degrees CMFB worst at ff_1v26_85c. The CMFB loop closes inside the op-amp, so its gain is read from the response to VCM instead of a Tian break (see the design notes)
   * - 10
     - With a W ratio of 2 the comparator needs 220 mV of overdrive, and at ss_1v14_0c its tail
       keeps 0.12 V against the 0.15 V it needs.
     - moderate
     - W ratio 3, and the input pair's bulk tied to its common source, which left 0.28 V across
       the tail at ss_1v14_0c.
     - comparator DC sweep in the crossing runs
     - run once outside CI at ss_1v14_0c. The crossing runs are not done yet.
   * - 11
     - If the 256 MHz clock edges become analog breakpoints, the tone takes about 60 minutes.
     - moderate
     - The clock is a digital source and adds no analog time point. A 20 us slice was timed with and
       without the decoder.
     - the CPU record in the README, the CI wall time
     - recorded in the README (the decoder adds 9% to a 20 us slice)
   * - 12
     - A tone record of 16 frames scores about 14 codes, which spreads SINAD by about 1.9 dB.
     - moderate
     - 20 or more scored codes in 3 ms.
     - tone
     - 20 codes scored, 64.6 dB
   * - 13
     - The plan's own CPU table adds to about 80 CPU-minutes before layout and faults.
     - minor
     - Benches run side by side on 8 cores, and the wall time is recorded.
     - CI wall time
     - recorded in the README (58 minutes)
   * - 14
     - Input steady at +98% of full scale, then zero just after a window closes, gives a corrected
       code of 8235, which wraps to 43 in 13 bits with OVER low.
     - serious
     - The corrected code is computed with two more bits and saturated to 0 and 8191.
     - decoder_tb steps near full scale in both directions
     - built in the decoder, not yet tested (decoder_tb)
   * - 15
     - A supply ramp of 20 us injects enough current through the bias nodes to start the
       constant-gm cell even if its start-up branch is too weak, so the start-up rows cannot show
       that the cell starts by itself.
     - moderate
     - The bias cell alone is run with a 10 ms supply ramp from the zero-current state at every
       corner. Without its start-up branch the cell stays at zero current at ss_1v14_0c in this
       run, so the run does test the branch.
     - bias_ramp, a row of the project's own configuration
     - met, 3.69 uA worst at ss_1v14_0c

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
     - met: 69.4 and 66.42 degrees at ff_1v26_85c, extracted, in the CI runs of commits bd9e89c, d6f5eb5 and 33d802f (71.53 and 70.1 on the schematic)
   * - 17
     - The limit cycle at ss_1v14_0c, 1.589 MHz on the schematic, falls to about 1.56 MHz with
       routing capacitance, close to the 1.5 MHz limit.
     - serious
     - The range is centred on the extracted core (input pair 2.45u/1u). Narrowing it was tried
       and moved it by 1 to 3% (design notes), so 8% inside both ends is not reached.
     - limit_cycle and startup at every corner and crossing, extracted
     - row met at every corner and crossing (1.5951 to 3.286 MHz, extracted, CI runs of commits bd9e89c, d6f5eb5 and 33d802f); the 8% aim is missed, 6.3% and 6.1%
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
     - open: the channel ran through at every corner in the CI run of commit 33d802f with no rerun, with a figure at ss_1v14_85c (0.0269%) and ff_1v26_85c (0.0575%); stops still happen (one channel segment at ss_1v14_0c at 25.6 us in the run of d6f5eb5, and a tone segment at 843.996 us in the run of 4d6213e), and the runner's reruns work round them without removing their cause
   * - 19
     - 655 time points a simulated us at tt_1v20_27c, and 13,759 CPU s for the first cut's CI run
       before extraction.
     - moderate
     - Edges hold the step (design notes). Shorter offset and DC-step records, each checked
       against the longer one; the tone in four segments and the channel in five one-level
       segments, side by side; the decoder's first window at the release of reset, 12 us into
       each run, instead of a frame later. The extracted core costs 60% more a time point.
     - CPU record in the README
     - met for wall time, open for CPU time: 3,996 s (67 minutes) of wall time and 25,836 s of user CPU time in the CI run of commit 33d802f, against 75 minutes and 10,000 s; what holds the step and the levers that remain are in the README
   * - 20
     - Corrected codes next to a step move by up to 4 codes, as large as the channel figures.
     - moderate
     - The channel scores each window's duty before the correction (high over total clocks,
       logged by the testbench monitor with the window's edges).
     - channel
     - met: the channel scores the counted duty of windows at a constant level, and the row is met at every corner, 0.0575% at worst (CI run of commit 33d802f, with the circuit's white noise floor in the run; without it a clock-locked period read 0.3493% at tt_1v20_27c, design notes)
   * - 21
     - A rising edge in the same clock as a tick, while an older tick is still armed, leaves the
       new tick armed, so the next edge closes a one-period window and emits it without OVER.
     - moderate
     - The coincident edge must close the older window and take the new tick with a delay of
       zero, and every code without OVER must span a whole frame.
     - directed cases in decoder_tb
     - open: not fixed in the decoder, and decoder_tb is not built
   * - 22
     - The tone's SINAD divides the fit residual by N and reads 0.7 dB high with 20 codes.
     - minor
     - The residual is divided by its degrees of freedom (N - 3).
     - tone; a test of the fit on 4000 records with known noise
     - met: tests/test_meas_dynamic.py passes; the tone read 61.8 dB with 20 codes (CI run of commit 33d802f, with the noise floor)
   * - 23
     - The replica loop in cowrie_bias has no stability bench.
     - minor
     - The loop is a subcircuit of its own, broken at g by a Tian probe, with a row of 55 degrees
       at every corner.
     - bias_loop, a row of the project's own configuration, and the crossing runs
     - met: 79.15 degrees or more at every corner (CI runs of commits d6f5eb5 and 33d802f), and 79.77 degrees or more at the crossings in signoff sim runs
   * - 24
     - Saturation margins of 46 to 86 mV on the comparator tail, the op-amp's loads and the bias
       sink, and a design note that gave 0.28 V for 0.232 V.
     - minor
     - The note is corrected. The comparator tail runs at a third of its density, the replica
       amplifier's loads are wider, and the CMFB sense pairs sit in wells on their common source.
     - headroom and comparator_tail at every corner and crossing
     - met in signoff sim runs on the extracted core: every margin of headroom and comparator_tail is a row of 50 mV at every corner and crossing, the CMFB tails keep 61.9 mV at ss_bcs_1v14_85c, and every other margin 53.7 mV or more (design notes); comparator_tail 99.85 mV at ss_bcs_1v14_85c in the CI run of commit bd9e89c
   * - 25
     - The pending reason for the SNDR row says that the 64 dB stretch also needs the fine
       delay-line interpolator, which no run shows.
     - minor
     - The reason is to give only what stands (the model bench is not built), and the stretch
       figure is to be recorded once the model runs.
     - signoff/pending
     - open: the pending row keeps its old reason until the model is built
