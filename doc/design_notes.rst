Design notes
============

Each entry is a failure met while the first cut of the channel was built, with its cause and the fix
that was taken. Figures come from schematic runs in ngspice at the corner named.

Kit and simulator
-----------------

Wide single-finger devices lose their current
   An ``sg13_lv_pmos`` of one finger stops scaling with width above about 12 um (at tt, 24 um gave
   the current of 12 um and 48 um gave a fifth of it). Every device wider than 10 um is drawn with
   fingers (``ng``), so that each finger stays at or below 10 um.

The modulator can rest at its balanced operating point
   With a maximum step of 20 ns the transient started from an operating point where the comparator
   sits at its metastable midpoint, and the loop never began to oscillate. Benches that start from
   an operating point set ``.ic`` on the two comparator load nodes, which stands for the noise that
   starts a real loop. The start-up bench uses no ``.ic``, because the supply ramp has to start the
   loop by itself.

Kit resistors in ngspice
   ``rhigh`` keeps its temperature coefficient in ngspice. A 200 kOhm resistor read 215.1 kOhm at
   0 C, 202.2 kOhm at 27 C and 176.7 kOhm at 85 C, an average of -2234 ppm/K. In ``.noise`` the
   same resistor gives 4kTR exactly (57.9 nV/rtHz at 202 kOhm).

Op-amp
------

Operating point latched at the rail
   A 1 GH inductor straight across each integrating capacitor let the summing nodes follow the
   output common mode, and the operating point settled with the input pair cut off and both outputs
   at VDDA. The inductor in the noise and stability testbenches is returned to the differential
   output around VCM instead.

CMFB loop cannot be broken at the op-amp pins
   The CMFB senses the outputs inside ``cowrie_opamp``, so a Tian break at its pins leaves that loop
   closed. The CMFB loop gain is read as H/(1 - H) from the response H of the output common mode to
   VCM. In a scratch copy with a true internal break the two agreed within 1 degree.

Output common mode drifted at ss_1v14_0c
   The output common mode moved 30 mV with 10 dB of peaking in the CM response, because the tail sat
   at the edge of saturation and the fixed first-stage loads overran its current. The first stage
   now has a low-density bias of its own and a replica input device in its reference branch, so the
   fixed loads track the tail.

Short input devices cost headroom
   The PMOS needs a larger source-gate voltage at short L (0.62 V at 60u/1u against 0.53 V at 20u/3u
   at ss_1v14_0c). The input pair is 40u/1.5u in four fingers.

DC gain near 62 to 64 dB
   The kit's NMOS has an intrinsic gain of 25 to 50 that barely improves with L. The fixed loads run
   in moderate inversion, which gives about a third less output conductance than weak inversion.

Phase margin of 52 degrees at the fast corners
   The gate capacitance of a wide second-stage NMOS loaded the first-stage outputs. A 4u/1u device
   raised the fast-corner margins to 60 degrees or more.

Comparator
----------

Hysteresis stuck at the weak-inversion floor
   With an 8u/0.5u input pair the hysteresis barely moved with the tail current (128 mV at a 6 uA
   tail, 122 mV with twice the width), because in weak inversion it is set by the W ratio and the
   thermal voltage alone and no longer follows the replica current. The pair was made narrow
   (2.25u/0.5u) so that its overdrive sets the hysteresis.

Tail headroom
   A strongly inverted pair at a 0.35 V common mode leaves little voltage across the tail at
   ss_1v14_0c. The pair's bulk is tied to its common source, which removes the body effect and left
   0.28 V across the tail at that corner.

Limit-cycle frequency above 3.5 MHz at ff_1v26_85c
   With a 3u/0.5u pair the limit cycle ran at 1.75 MHz at ss_1v14_0c and 3.63 MHz at ff_1v26_85c.
   The spread (2.07) fits the limit's 2.33, but the centre was high, because the pair sits in
   moderate inversion and its hysteresis grows only as the 0.26 power of the replica current instead
   of the square root. Narrowing the pair to 2.25u/0.5u raised the hysteresis and centred the range.

DAC
---

Both sides closed after a rising edge of mod
   The switches were driven by mod and modb straight from the comparator, and the inverter that
   makes modb also drove about 100 fF of switch gates. At a rising edge modb fell 0.31 ns after mod
   rose, and for that time fbp and fbn were each joined to both references. At tt_1v20_27c with
   +50% of full scale VREFP dipped 4.2 mV and VREFN rose 4.5 mV at every rising edge, against 0.7
   and 0.5 mV at a falling edge. Each side's NMOS gates now have a driver of their own that pulls
   down through a strong NMOS (2u/0.13u) and up through a weak, long PMOS (1u/0.3u), so a side opens
   at once and closes slowly, and its PMOS gates follow through an inverter. The gap between one
   side's NMOS gates falling through 0.5 V and the other side's rising through 0.5 V is 209 ps
   after a rising and 130 ps after a falling edge of mod at tt_1v20_27c, and at least 102 ps at
   ss_1v14_0c, ff_1v26_0c and ff_1v26_85c. The feedback now changes 0.4 ns later after an edge,
   which lowers the limit-cycle frequency by 0.3 to 0.4%.

Feedback nodes pulled to ground in the gap
   While both sides are open, fbp and fbn hold only about 20 fF of wire and junction capacitance,
   and the channel charge of the opening switches pulled them to -18 mV for about 0.2 ns at every
   edge. Channel runs with such a gap stopped with "timestep too small" at a quiet point of the cycle
   far more often than with the first drive (see the next section). A cap_cmim of 8.2 by 8.2 um
   (about 100 fF) on each feedback node now keeps it between 0.12 and 0.50 V. Recharging it moves
   VREFP and VREFN by 1.8 and 1.6 mV at either edge, without any path between the two pins.

Decoder in the transistor runs
------------------------------

Timestep too small in long runs
   Long runs stopped with "timestep too small" at a step of 6.25e-21 s (5 ns maximum step) or
   2.5e-21 s (2 ns), between 15 us and 1.5 ms into the run, in analog benches ("trouble with node
   vrefp") and more often in runs with the clock and mod bridge, with or without the decoder
   instance, with gear or trapezoidal integration and with or without KLU. The step is cut by 8
   each time a time point fails to converge in itl4 iterations, and once it is near 1e-15 s the
   20 pF on the reference pins turns every rounding error of their voltage into more current than
   the convergence test allows, so the run cannot recover. Every transient bench now allows 200
   Newton iterations a time point (itl4), gives a maximum step of 1 us, so that ngspice's smallest
   step (1e-11 of the maximum) stays far above the rounding of the time itself, and holds its
   accuracy with trtol = 1, the value that XSPICE would force anyway. On a scratch run at +50% of
   full scale these settings read the duty cycle 0.749534 against 0.749533 and the frequency 0.2%
   low, against a 1 ns maximum step at reltol = 1e-4, in 58% of its CPU time. In the CI run of
   commit 230857b every analog bench ran through at every corner, and so did the tone and four of
   the five channel runs. The channel run at ss_1v14_85c still stopped after 0.97 ms, as the next
   note describes.

Channel run at ss_1v14_85c stops in a quiet part of the cycle
   A rerun of the netlist of commit 230857b stopped at the same instant, 0.970168 ms, at a step of
   1.25e-18 s with "cause unrecorded". The input was at +40% of full scale and mod had been high for
   0.5 us, so the DAC was at rest with its mod-high side closed (VREFP 0.4998 V, VREFN 0.2001 V,
   fbp 0.2004 V, fbn 0.4992 V). The comparator had just begun to regenerate (outp - outn at
   +105 mV, node b at 0.15 V and rising), and the step had grown to 3 to 10 ns. That time point
   did not converge in 200 iterations, nor did any retry down to the smallest step, and the kit's
   resistors on the summing nodes and in the op-amp's compensation warned that Newton iterates had
   left their voltage range. The overlap at the DAC is not the cause: the op-amp of commit 24cd1be
   changed the course of the run, and with the first DAC the same corner now runs through (code INL
   0.0757% of full scale). Non-overlapping drives with bare feedback nodes made the stop more
   frequent: at 0.108 ms with the old op-amp, at 0.220 ms at tt_1v20_27c, and at 1.088 ms and
   0.288 ms at ss_1v14_85c. The first two, the ones that were saved, again stopped at the onset of
   regeneration with mod at rest. With both sides open a feedback node holds only 20 fF beside its
   200 kOhm resistor, which is the likely reason. The 0.108 ms case ran through 0.3 ms once each
   feedback node had 100 fF.

   The kit's devices are compiled Verilog-A models, which take their voltages from the last Newton
   iterate, and ngspice retries a failed time point from that iterate. This is the likely reason
   that no smaller step recovers. At tt_1v20_27c with reltol = 1e-3, trtol = 7, or reltol = 3e-4
   and trtol = 3, 40 us at +50% stopped in a ramp in 29 of 32 runs with MOS switches (either drive,
   with or without PMOS, without the 20 pF pin capacitors, with the bias replica fed on its own,
   with 130 Ohm in series with each reference, with gmin = 1e-10, rshunt = 1e9 or itl4 = 2000) and
   in none of 3 with behavioural switches. The
   bench settings stay as they are, and any netlist change can move the stop. With the present
   DAC the channel ran through at tt_1v20_27c (0.0685%) and at ss_1v14_85c (0.0342%).
Edges hold the time step
   In a 10 us run at zero input at tt_1v20_27c with the first DAC (581 accepted points a simulated
   us, 2.1 MHz), each edge of mod took 138 points: 33 while the comparator approached its threshold
   and regenerated (50 to 0.6 ns before the edge), 67 for its output inverters and the DAC
   (0.6 ns either side), 31 while the op-amp settled after the feedback step (0.6 to 50 ns after),
   and 6 on the rest of the ramp. Steps are 5 to 20 ps through the inverter edges. No single element
   holds the step. Without the 20 pF on the reference pins the count did not change, with the DAC
   replaced by behavioural conductances it rose 10%, and with the comparator's output inverters
   replaced by behavioural ones it rose 4%, because a sharper edge costs as many points as a slow
   one. One point was rejected for every two accepted, and each accepted point took 5 Newton
   iterations. Looser settings cut the points but not within the reference check: chgtol = 1e-13
   read 2.589 MHz and trtol = 7 read 3.311 MHz, against 2.096 MHz with the bench settings. The
   non-overlapping DAC adds a second event to every edge, which costs 23% more points and about 40%
   more CPU time in the limit-cycle bench.

Time reversal in the Icarus shim
   With code, VALID and OVER as d_cosim outputs, every channel run printed "time reversal in
   Icarus Shim VPI" at the third or fourth frame, where the first codes leave the decoder. Output
   events of d_cosim let ngspice back up behind the time that Icarus has already reached. The
   decoder now runs inside a small testbench monitor that writes each code with its time to a
   file, and the d_cosim instance has one constant output.

Dropped clock edges
   If one analog step holds more clock events than the d_cosim queue, d_cosim drops input events
   without a message. With the default queue of 128 and 2 us steps the decoder gave no code in
   520 us. The queue holds 4096 events, enough for analog steps up to 8 us.

Unknown level from the bridge
   An adc_bridge with a band between its two thresholds passes X into the synchronizer, and every
   code bit came out unknown. The bridge has one threshold at VDDA/2.

Clock-locked modulator frequency
   When the modulator period is a simple ratio of the clock period only a few sampling phases
   occur, and a steady input reads a few codes off (6 codes at 25% duty with 9 phases, in the
   decoder's own Icarus check). This belongs to the measurement, not the logic, and a noiseless
   transistor run can show it at any level.

Bias
----

Replica resistor length
   The replica resistor was first drawn 141 um long, which is 208.6 kOhm in ngspice against the
   integrator's 200 kOhm. It now uses the integrator's own unit (w = 1 um, l = 135.2 um).
