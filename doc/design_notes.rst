Design notes
============

Each entry is a failure met while the channel was built, drawn and extracted, with its cause and
the fix that was taken. Figures come from ngspice runs at the corner named, of the schematic unless
the entry says that the core was extracted.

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

CMFB margin lost to the input pair's well
   With the input pair's bulk on ``tail``, the pair's n-well hangs on that node, and no MOS model
   carries the well's capacitance to the substrate (Magic's extraction for this kit carries none
   either). The input pair's wells, and every other PMOS well of the op-amp but those of the CMFB
   sense pairs, are now on VDDA, and the tail XM3 still keeps 175 mV over its vdsat at ss_1v14_0c
   on the extracted core. The body effect of the pair alone cost 1.3 degrees of CMFB margin at
   ff_1v26_85c (57.7 to 56.4 degrees).

CMFB crossover next to the vcmfb pole
   The CMFB loop crossed 0 dB at 7.2 MHz with 124 degrees of lag, which grew by 23 degrees from
   there to 10 MHz. The sense pairs XM15 to XM18 ran in weak inversion (3u/1u), which gives the
   largest gm for their 0.7 uA. They are now 2u/2u in moderate inversion, which lowers the loop
   gain and moves the crossover away from the vcmfb pole. A 1u/3u pair gave 79 degrees but left
   the CMFB tails XM13 and XM14 29 mV into triode at ss_1v14_85c on the extracted core, because
   the pairs' Vsg grew with their wells on VDDA. With 2u/2u the tails keep 61 mV over vdsat there.

CMFB tails short of headroom at ss_bcs_1v14_85c
   At the crossing ss_bcs_1v14_85c the CMFB tails XM13 and XM14 kept 24.8 mV over their vdsat
   (0.2041 V against 0.1793 V, ``signoff sim`` of the headroom bench, extracted core), under the
   50 mV row, and 61.1 mV at ss_1v14_85c. A tail's Vds is VDDA less VCM and the Vsg of its sense
   pair. With the bcs rppd the bias current is at its highest, which raises the vdsat of every vb1
   mirror, while the slow devices at 85 C give the sense pairs their largest Vsg, and the body
   effect of their wells on VDDA added to it.

   Four changes were simulated at that crossing on the schematic, in scratch copies of the
   ``signoff sim`` decks, where the unchanged op-amp read 25.4 mV. The CMFB margin of each is from
   the stability bench at ff_1v26_85c on the schematic, which read 70.1 degrees before.

   ===========================================  ========  ==========  ==========  ==========
   change                                       Vds, V    vdsat, V    margin, mV  PM CMFB
   ===========================================  ========  ==========  ==========  ==========
   vb1 diode and its mirrors twice as wide      0.2030    0.1557      47.3        \-
   sense pairs 3u/2u                            0.2341    0.1792      54.9        66.75
   sense pairs 4u/2u                            0.2533    0.1792      74.0        64.24
   sense pairs' bulk on their common source     0.2418    0.1792      62.5        69.78
   ===========================================  ========  ==========  ==========  ==========

   Half the current density lowered the vdsat by only 24 mV, because the mirrors already run near
   weak inversion at 85 C. Wider sense pairs lower their Vsg only by raising their gm, which brings
   back the loop gain that moderate inversion was chosen to hold down. Each sense pair now sits in
   an n-well of its own, tied to its common source (cmtailp or cmtailn) by a tap under the pair and
   kept 1.8 um from the VDDA wells (NW.b1), which widens the op-amp from 3530 to 3753 um2.

   In ``signoff sim`` runs on the extracted core the tails keep 61.9 mV at ss_bcs_1v14_85c
   (0.2411 V against 0.1793 V), 103.1 mV at ss_1v14_85c and 135.5 mV at ss_1v14_0c. The CMFB
   margin is 65.86 degrees at ff_1v26_85c and 65.6 at ff_bcs_1v14_85c, against 66.42 and 66.11
   before (69.78 and 69.49 on the schematic). The differential margin (69.39 degrees at
   ff_1v26_85c), the noise (25.669 uVrms at ss_1v14_85c) and the limit cycle (1.5952 MHz at
   ss_1v14_0c and 3.2593 MHz at ff_1v26_85c) did not move, and the op-amp's unity-gain frequency
   in place reads 29.59 MHz at ss_1v14_0c in the sign-off run of the op-amp. The offset over 30
   mismatch samples at tt_1v20_27c read a sigma of 0.930 mV against 0.912 mV before. The
   extraction numbers the devices anew, so the same seeds fall on other devices.

   Those runs still had the first cut's comparator. With the resized comparator the CI run of
   commit 769eb0f read 56.15 mV at ss_bcs_1v14_85c, the least of the eight corners and crossings.
   Which part of the comparator's change took the 5.7 mV was not separated.

   No model carries the capacitance of the new wells to the substrate. The junction data of the
   kit's isolation-box well (0.07 fF/um2 and 0.47 fF/um at zero bias) give about 15 fF for a well
   of 7.0 by 5.4 um. With 15 fF from each tail node to vssa in a scratch copy of the stability
   bench, the extracted core read a CMFB margin of 66.45 degrees at ff_1v26_85c and 66.2 at
   ff_bcs_1v14_85c (67.05 and 66.82 with 30 fF), and a differential margin of 69.17 and 70.18.
   The capacitor holds the pair's common source at high frequency, which adds a zero near gm/C of
   a sense device (about 100 MHz) an octave below its pole, and that phase lead outweighs the
   added gain.

   With 90 fF more from each op-amp output to ground in the same scratch copy, about what a
   comparator input pair of 8u/1.2u would add, the extracted core read 66.67 and 64.84 degrees
   (differential and CMFB) at ff_1v26_85c and 67.33 and 64.59 at ff_bcs_1v14_85c, and the
   unity-gain frequency in the stability bench fell from 29.63 to 26.79 MHz at ss_1v14_0c.

Differential margin of 62 degrees at the fast corners
   A Miller capacitor of 0.38 pF (16 by 16 um) in place of 0.32 pF, with the nulling resistor
   lengthened from 30 to 35 um (about 18 kOhm), raised the differential margin at ff_1v26_85c from
   61.6 to 71 degrees. Longer nulling resistors (40 and 50 um) placed the zero too low and cost
   margin (59.8 and 42.8 degrees). The op-amp's unity-gain frequency in place stays above 29 MHz at
   ss_1v14_85c.

Comparator
----------

Hysteresis stuck at the weak-inversion floor
   With an 8u/0.5u input pair the hysteresis barely moved with the tail current (128 mV at a 6 uA
   tail, 122 mV with twice the width), because in weak inversion it is set by the W ratio and the
   thermal voltage alone and no longer follows the replica current. The pair was made narrow
   (2.25u/0.5u) so that its overdrive sets the hysteresis.

Tail headroom
   A strongly inverted pair at a 0.35 V common mode leaves little voltage across the tail at
   ss_1v14_0c. The pair's bulk is tied to its common source, which removes the body effect. The
   first cut's tail had 0.232 V across it against a vdsat of 0.146 V at that corner (not 0.28 V as
   this note once said).

Limit-cycle frequency above 3.5 MHz at ff_1v26_85c
   With a 3u/0.5u pair the limit cycle ran at 1.75 MHz at ss_1v14_0c and 3.63 MHz at ff_1v26_85c.
   The spread (2.07) fits the limit's 2.33, but the centre was high, because the pair sits in
   moderate inversion and its hysteresis grows only as the 0.26 power of the replica current instead
   of the square root. Narrowing the pair to 2.25u/0.5u raised the hysteresis and centred the range.

Hysteresis does not follow the replica current across process
   The replica tail current at ff_1v26_85c is 2.1 times that at ss_1v14_0c, but the first cut's
   hysteresis rose by only 11% between them (181 to 201 mV full width), against 1.6 times for a
   square-law pair with the kit's beta at those corners. At one corner the hysteresis grows as the
   0.37 power of the tail current, and the faster devices of the ff corner take most of the rest
   back. The hysteresis part of the period spread by 2.23 between those corners, close to the
   spread of R times C (2.48), and only the loop delay (25 ns at the slow corners against 17 ns at
   the fast ones) pulled the whole range in to 2.06. Longer input devices (up to 6u/3u), shorter
   loads (0.5 um) and a tail at lower current density each moved the spread by 1 to 3%. The range
   is therefore centred rather than narrowed: the input pair is 2.45u/1u, and on the extracted core
   the limit cycle runs from 1.595 MHz (ss_1v14_0c) to 3.260 MHz (ff_1v26_85c) and 3.286 MHz at the
   crossing ff_bcs_1v14_85c, 6.3% and 6.1% of the limits inside the two ends of the range. The 8% that the
   review aimed at would need a spread of 1.99 or less after extraction.
   The comparator resized against mismatch (see "Limit cycle spread by mismatch") tracks better:
   its hysteresis rises by 1.32 times from ss_1v14_0c to ff_1v26_85c, against 1.13 for the first
   cut, and the extracted limit cycle spans only 1.74 (1.6705 to 2.9042 MHz), 11.4% and 17.0%
   inside the ends.

Comparator tail in triode with ss devices and bcs resistors
   At ss_bcs_1v14_85c the replica current is at its highest while the pair's Vsg is at its
   largest, and the tail XMT had 0.201 V across it against a vdsat of 0.212 V. The tail now runs
   at a third of its former current density: 48u in eight fingers, mirrored from a replica output
   XMM of half the sink's width and a vbc diode XMC of 8 um. The input pair became 2.7u/1u to keep
   the hysteresis, and later 2.45u/1u to centre the range. The tail keeps 118 mV over its vdsat
   there at the -1 dBFS peaks, in the crossing runs.

Limit cycle after extraction
   Extraction lowered the limit-cycle frequency by 3.1% at ss_1v14_0c (1.646 to 1.595 MHz) and by
   2.0% at ff_1v26_85c (3.327 to 3.260 MHz), mostly through the op-amp's input and first-stage
   nodes (15 to 22 fF each) and the comparator's tail (13 fF). The pair width was chosen on the
   extracted core.

Limit cycle spread by mismatch
   The first cut's limit cycle moved by 3.4% (sigma) over the 30 fixed-seed samples of the offset
   bench at tt_1v20_27c on the extracted core, and at ss_1v14_0c two samples fell below 1.5 MHz
   (1.4463 MHz at worst, ``signoff sim`` of the offset bench with 30 samples). The period is mostly
   the hysteresis, and the hysteresis spread (8.61 mV sigma at ss_1v14_0c on the schematic, 5.3%)
   came from the smallest devices of the comparator. A budget taken by switching the kit's
   mismatch off group by group (the models' per-instance ``mm_ok``, the same 30 seeds, the
   hysteresis bench at ss_1v14_0c) put nearly all of it in the latch (diode loads and cross pair)
   and in the reference replica of the bias cell. The input pair, the tail, the second stage and
   the inverters each gave less than 0.3 mV, because an offset of the pair moves both thresholds
   together.

   The attempts below are ``signoff sim`` runs of scratch copies of the comparator on the
   schematic, with the bias cell, op-amp and DAC of commit 0af4044. The limit cycle is the 30 us
   bench, and the sigma is that of 30 samples of the hysteresis bench at ss_1v14_0c.

   ====================================================  ===============  =========  =================
   comparator                                            hysteresis, mV   sigma, mV  limit cycle, MHz
                                                         ss0 / ff85       ss0        ss0 / ff85
   ====================================================  ===============  =========  =================
   first cut                                             163.7 / 185.3    8.61       1.6457 / 3.327
   every device twice as wide and twice as long          187.9 / 200.5    4.58       1.3189 / 2.605
   as above with the pair 13u/2u                         138.1 / 140.1    not run    1.6592 / 3.3168
   four times as wide at 1 um, four times the current    160.5 / 224.2    5.72       1.6771 / 2.8715
   latch at 2 um, pair 7.5u/1.4u, capacitors 1.4 pF      171.5 / 229.2    4.05       1.5965 / 2.7019
   ====================================================  ===============  =========  =================

   Twice the length and width kept the current density but gave the latch four times the
   capacitance at the same transconductance, so its regeneration added about 18 ns to each
   transition at tt_1v20_27c, and a pair wide enough to win that back left the hysteresis below its
   150 mV row. Four times the width at 1 um with four times the tail current kept the speed and
   halved the threshold-voltage sigma, but its budget still gave the latch 4.35 mV and the bias
   cell 3.2 mV, because a device's current mismatch goes as gm/I times its threshold mismatch. At
   2 um the latch devices run at twice the overdrive with twice the area, which halves that product
   again. Longer replica mirrors in the bias cell (16u/4u and 8u/4u) did not narrow the spread in
   the same runs. The slower latch lowered the limit cycle by about 8%, and the integrating
   capacitors went from 1.5 to 1.25 pF to re-centre it, which also keeps the hysteresis clear of
   its 150 mV floor under mismatch. Each of the cross pair's fingers is the diode's 4u unit, so
   narrow-width effects cancel in their ratio (a single 12u finger gave 195 mV at ss_1v14_0c
   where four-micron units gave 129 mV).

   The comparator that was drawn has a tail of 192u/1u at 18 uA, an input pair of 9.8u/1u, diode
   loads of 4u/2u and a cross pair of four 4u/2u fingers (W ratio 4). On the schematic, with 30
   samples of the offset bench, the limit cycle's sigma is 0.0292 MHz at tt_1v20_27c (1.4%,
   against 0.0886 MHz or 4.0% for the first cut in the same kind of run), 0.0267 MHz at ss_1v14_0c
   and 0.0199 MHz at ss_1v14_85c. The hysteresis spans 163.9 to 178.3 mV at ss_1v14_0c (sigma
   3.42 mV) and 219.8 to 232.7 mV at ff_1v26_85c. Analog power at tt_1v20_27c rises from 69 to
   87 uW on the schematic.

   On the extracted core (``signoff sim`` of the offset bench with 30 samples, commit 7e8d363
   and its layout), the limit cycle's sigma is 0.0247 MHz at tt_1v20_27c (1.2% of its 2.085 MHz
   mean, against 3.4% for the first cut), and the samples span 1.6499 to 1.7378 MHz at
   ss_1v14_0c, 1.6379 to 1.7058 MHz at ss_1v14_85c, 2.8575 to 2.96 MHz at ff_1v26_85c and 2.8782
   to 2.9818 MHz at ff_bcs_1v14_85c. Without mismatch the extracted limit cycle runs from
   1.6705 MHz (ss_1v14_85c) to 2.9042 MHz (ff_1v26_85c), 11.4% and 17.0% inside the range. The
   extracted hysteresis spans 163.62 to 232.67 mV over the 30 samples at ss_1v14_0c and
   ff_1v26_85c (``signoff run`` of the comparator's own configuration). The hysteresis samples run
   the plain deck of the comparator alone, not through the runner that reruns a stopped run; none
   of its 60 samples and 5 corners stopped in the CI run of commit 769eb0f.

Junction capacitance of the pair's well
   The comparator pair's n-well sits on t (81.6 um2 with 37.5 um of edge in the drawn cell), and
   neither the device models nor the extraction carry its junction to the substrate. Taken at
   zero bias with the kit's well-to-substrate figures of its isolation box (0.07 fF/um2 and
   0.47 fF/um), it is about 23 fF. The limit cycle at ss_1v14_0c on the extracted core read
   1.6931 MHz without it, 1.6931 MHz with 23 fF from t to ground and 1.6930 MHz with 46 fF
   (``signoff sim`` of scratch copies of the limit-cycle bench). t is the pair's common source,
   which the limit cycle barely moves, so the well needs no room in the centring. The same copy
   with 100 kOhm from t to ground read 1.8479 MHz, which shows that the added element reached t.


Comparator tail in triode with the first wider pair
   With the latch at 2 um and four times the tail current, a pair of 7.8u/1.4u (W/L of 5.6) ran at
   1.8 times the first cut's current density, and its larger Vsg left the tail 25.0 mV over its
   vdsat at ss_bcs_1v14_85c at the -1 dBFS peaks (``signoff sim`` of comparator_tail on the
   schematic). The pair is now 9.8u/1u, the first cut's density, and the cross pair's W ratio went
   from 3 to 4 to give the hysteresis back. The tail keeps 90.7 mV there on the schematic.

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

Real-number model
-----------------

Crossing search dominated the model's run time
   The model first found each threshold crossing by walking the closed-form state in 50 ns steps
   and then bisecting, 20 steps and three Newton steps a crossing. A 4 ms run of the model alone
   with a 1 kHz tone took 4.2 s in Icarus, where the decoder alone takes 3.3 s for the same 4 ms.
   Newton's method now starts from the straight line through the state and its slope, and the
   walk is kept for a start whose slope points away from the threshold (over-range) or for a
   Newton result that does not land within 1 nV of the threshold less than 2 us ahead. The same run
   took 1.1 s and gave the same 12,080 edges.

Icarus reads the model's files into vectors
   In Icarus 13 a ``case`` on a ``string`` read by ``$fscanf`` failed in vvp with an operand width
   error, and a function may not have an output argument. The model reads each name into a packed
   vector and finds a crossing in a task.

Model limit cycle a few percent above the transistors'
   At every corner the model's limit cycle lay 3% to 4% above the transistors' at zero input
   (2.1559 against 2.0886 MHz at tt_1v20_27c, 3.0176 against 2.9042 MHz at ff_1v26_85c, in a
   ``signoff sim`` of the model bench at every corner on the tree of commit bc175da). The loop delay
   was the comparator's, driven through 1 kOhm by a ramp at the integrator's slope, plus the DAC's
   delay and 1/(2 pi GBW) for the op-amp: 30.65 ns at tt_1v20_27c. The period at zero input needs
   34.39 ns, so about 3.7 ns of the loop (the op-amp's step at each switching of the DAC, and the
   comparator's kick on the integrator's outputs, neither of which the block runs hold) was
   missing. The rest of the loop delay beside the comparator's is now fitted, by the secant
   method from the DAC's delay, until the model's period at zero input is within 1e-5 of the
   transistors'. The zero-input frequency is therefore no longer a compared figure, and the model
   bench compares the frequency at -50% and +50% of full scale instead.

Comparator delay against the integrator's slope
   With the loop delay fitted at zero input, the model's frequency still lay 0.37% to 0.81%
   below the transistors' at -50% and +50% of full scale (1.5692 against 1.5801 MHz at -50% and
   1.5692 against 1.5754 MHz at +50% at tt_1v20_27c, 0.81% at -50% at ss_1v14_0c, in a
   ``signoff sim`` of the model bench at every corner on the tree of commit 6b528e6). An input
   makes one slope of the integrator's output steeper and the other shallower, and the comparator
   is faster at a steeper slope. Its delay block run at tt_1v20_27c (the deck of that
   ``signoff sim``), repeated with only the slope changed, gave 29.2, 25.67, 23.52 and 22.35 ns on a rising edge at 0.5, 1, 1.5 and 1.89 times the slope
   at zero input, and about 0.7 ns less on a falling edge. Each edge's delay is weighted by the
   ratio of the two slopes in the period, so these delays predict the transistors' frequency
   0.78% above a fixed delay at -50% and 0.42% above at +50%, against 0.69% and 0.40% measured.
   The model now takes the comparator's delay on each edge from block runs at 0.5 and 1.9 times
   the slope at zero input, linear in the log of the slope at the crossing between them and held
   beyond (the law read 25.63 and 23.54 ns at 1 and 1.5 times the slope, within 0.04 ns of the
   runs). On the tree of commit 06609c7 the frequency at -50% and +50% agreed within 0.058% and
   0.007% at tt_1v20_27c and within 0.198% at every corner.

Closed form over short steps
   The integrator's state was written as F(t) + (x0 - F(t0)) exp(-k tau), with F the forced
   response. F holds (VREFP - VREFN)/(Rf C k), about 250 V for the kit's op-amp and 1.5e8 V for the
   near-ideal op-amp of the model's tests, so over the 5 to 20 ns pieces of a recorded waveform the
   change of the state was lost to rounding. A tone given as a waveform with 5 ns points drifted
   0.13 ns from the closed-form tone in 70 us. The state is now written as x0 plus its change,
   with 1 - exp(-k tau) from its series where k tau is small, and the same tone agrees within
   0.2 ps (3 ps with 20 ns points, the error of the linear interpolation).

SNDR from one record at fs/8
   The model bench scored 256 codes of a 1000 Hz tone, 32 cycles in the record, so an error that
   repeats every eight codes lands on the tone and its harmonics, and it left the 17 in-band bins
   of the DC and signal lobes out of the noise, which reads about 0.6 dB high at 256 codes. The
   bench now scores 1024 codes of a tone of 127 cycles (992.1875 Hz) and counts the excluded
   in-band bins at the mean density of the others. A test on 400 records of 256 codes with
   Gaussian noise of known power reads the new count within 0.03 dB and the old one 0.59 dB high.
   One record of 256 codes scattered by 0.68 dB in that test, and one of 1024 codes is expected to
   scatter by about half that, so a corner's figure is still one draw of that scatter. In the CI
   run of commit 3b35ca1 the row read 64.62, 65.06, 65.13, 63.02 and 63.20 dB at tt_1v20_27c,
   ss_1v14_0c, ss_1v14_85c, ff_1v26_0c and ff_1v26_85c, against 64.93, 63.42, 65.14, 64.19 and
   64.68 dB with the old record and count in the CI run of commit 7c1e95f. The lowest corner moved
   from ss_1v14_0c to ff_1v26_0c, and ``make sndr-sweep`` now fits tt_1v20_27c and ff_1v26_0c.

Tone codes against the transistors
   The tone bench runs the model, fitted at its corner, on the bench's own input (the tone and the
   same noise samples, with the model's noise off) and compares its 20 codes with the transistors'.
   Both decoders count clocks, and each sampled edge of a window is off by a fraction of a clock
   that is uniform in the long run, so a window of n modulator periods carries n/6 clocks squared
   of error in N_high and (8192/32000)^2 n/6 LSB squared in its code. A tone of amplitude A (as a
   fraction of full scale) runs the modulator at f0 (1 - A^2/2) on average, n = 125 us times that.
   Two decoders add, and the rounding of each code adds 1/12 LSB squared. At the top of the
   limit-cycle row, 3.5 MHz, and A = 0.891, n is 264 and the difference of two codes has 2.44 LSB
   rms; the rms of 20 such differences exceeds 3.34 LSB once in a hundred (chi-squared with 20
   degrees of freedom), so the row's limit is 3.4 LSB. At tt_1v20_27c (2.0886 MHz) the same sum
   gives 1.90 LSB rms.

Transistor tone below the model's
   The transistor tone at tt_1v20_27c read 61.25 dB over its 20 codes, and the model scored the
   same way read 64.58 dB on average over 36 records of its own noise (design review, "Review of
   the model, the logic and the matched comparator", finding 33). The cause is the decoder's
   clock quantization, which one record of 20 codes does not average, and no missing effect in
   the model. The four segments of that tone run (the decks of a ``signoff sim`` on commit
   0002a69) were run again with mod and the integrator's outputs saved, and gave the same codes.
   Over their 24 windows the duty of the analog waveform differs from the mean of the input over
   the same window by 0.49 LSB rms once gain and offset are fitted, and the model's by 0.56 LSB
   on the same input. The clocked count differs from the analog duty by 1.86 LSB rms, where the
   random-edge estimate above gives 1.32 LSB. The two largest code errors of the record (-5.23
   and +4.25 LSB, on neighbouring windows) are counts 19 clocks short and 14 clocks long of the
   analog high time; the decoder counted exactly what the clock sampled (within one clock). The
   model (tree of commit 6b528e6, fitted at tt_1v20_27c) was run on the same input with the limit
   cycle started at 24 phases: its count error over the same windows was 1.03 to 1.98 LSB rms
   (mean 1.31), and the 20-code SINAD 61.36 to 66.82 dB (mean 64.59, sigma 1.42), so the
   transistor record lies at the 96th percentile of the quantization error. With the model's own
   white noise of 357 nV/rtHz in place of the bench's 126 nV/rtHz floor the same 24 phases read
   64.26 dB on average, so the extra dither of the model's noise does not explain the gap either.
   Code by code, the transistors' codes and the model's differed by 2.72 LSB rms (6 LSB at most)
   in a ``signoff sim`` of the tone bench at tt_1v20_27c on the tree of commit 6b528e6 with the
   bench's comparison, where the model read 63.82 dB on the same input. The SNDR row rests on a
   model that misses no effect found here, and its 1024 codes average the quantization that a
   20-code record does not.

A long record cannot be joined exactly from pieces
   ``make convert`` runs a long record as pieces side by side, because the decoder's clock costs
   about 1.4 CPU s a simulated ms in Icarus. The pieces were meant to give the codes of one long
   run after a few lead-in frames, but the limit cycle never forgets its phase: the loop shifted
   in time is still a solution. Two noiseless runs of the fitted model, one started 8 frames after
   the other, kept their edges about 15% of a period apart for 5 ms. A piece therefore gives codes
   that differ from one long run's as a change of seed does (up to 8 codes, 3.05 rms, over 16
   codes of a 1 kHz tone at -6 dBFS, against 6 codes and 2.59 rms between seeds 7 and 8, in runs of
   ``tools/convert.py`` on ``tests/cases/convert/tone.wav`` with the parameters of
   ``tests/cases/decoder_tb_model.params``, real-number model), and only the first piece matches
   exactly.

Halved integrating capacitor in the model
   With the planted fault's patch applied to a copy of commit bc175da, the model bench at
   tt_1v20_27c fitted 0.6244 pF instead of 1.2488 pF, and the model's limit cycle moved from 2.1559 to
   3.5845 MHz (the transistors' from 2.0886 to 3.357 MHz) and its SNDR from 64.93 to 64.17 dB. The
   duty cycles still agreed within 0.039% of full scale, because the capacitor scales both alike.

Decoder
-------

Window rules
   A tick comes every 32,000 clocks, the first on the first clock after the release of reset. A
   tick arms the boundary, and the next rising edge of the synchronized modulator output takes
   it. That edge closes the open window and opens the next, and the closed window's code leaves
   a frame later, once the alignment correction has its newer neighbour. The delay D of a closing
   edge is counted in clocks from its tick, and an edge in the same clock as a tick takes that
   tick with D = 0.

   A tick that finds an older tick still armed is a time-out, whether or not an edge comes in
   the same clock. Its frame gives OVER, with the code clamped to 0 or 8191 by ``mod_last``, the
   level that the modulator held up to that clock. The open window is dropped without a code,
   and the new tick stays armed. An edge in the same clock as such a tick takes the new tick with
   D = 0 and opens a whole window, because that window starts on the edge that takes its own
   tick.

   The window opened by the first edge after a time-out, in a later clock than the time-out, is
   partial and can be a single modulator period long. Its code is its own counted duty with OVER
   asserted, and it gets no alignment correction, which is skipped next to every OVER frame. A
   code without OVER therefore spans a whole frame from edge to edge. At most one event, a
   closing or a time-out, comes in a clock.

   decoder_tb checks these rules in Icarus. A reference in the testbench samples the ``mod``
   wire through two flops of its own, recounts N_high, N_total and D of every window, and
   forms each code with the rounding, clamps and correction written out as plain integer
   arithmetic. Every window's counts are compared with the decoder's ``n_high``, ``n_total`` and
   ``delay`` registers, and every code and OVER with the outputs, bit for bit. The cases drive
   ``mod`` from edge lists, and a case with another driver only has to drive that wire.

Edge on a tick with an older tick armed
   The decoder closed the older window when a rising edge came in the same clock as a tick while
   an older tick was still armed, and left the new tick armed. The next edge then closed a window
   of one modulator period and gave its code without OVER. In the case review_stall_then_70 (a
   stall, then a 70% square wave of 111.37 clocks whose first rising edge meets tick 3) that
   decoder gave 5757 with OVER low where the time-out's 0 with OVER was due. It also gave the
   window after every time-out without OVER, and it clamped a time-out by the sample of its own
   clock. Against it the testbench counted 39 failures in 14 of its 24 cases. The decoder now
   ends such a frame as a time-out, clamps it by ``mod_last``, and flags the window opened after
   a time-out as partial (``window_partial``).

Time-out and window in one clock in the monitor
   The testbench monitor of the channel and tone benches logged either a closing window or a
   time-out in a clock, and took the older tick for an edge while a tick was armed. With an edge
   on a tick after a time-out, an Icarus run of the monitor paired the time-out's code with the
   next window's ticks and counts, and every later code with the window after its own. The
   monitor now logs the time-out of such a clock before its window and gives an edge that meets
   a tick the time of that tick. Its log format is unchanged.

Decoder in the transistor runs
------------------------------

Timestep too small in long runs
   Long runs stopped with "timestep too small" between 15 us and 1.5 ms into the run, at a time
   point of a few ns near the onset of regeneration in the comparator, and no retry down to the
   smallest step converged ("trouble with node vrefp" or "cause unrecorded"). The kit's devices are
   compiled Verilog-A models, which take their voltages from the last Newton iterate, and ngspice
   retries a failed time point from that iterate instead of from the last accepted solution. With
   200 Newton iterations allowed a time point (itl4 = 200, the first cut's setting), a failed
   attempt wandered far enough that the kit's resistors warned that their voltages had left their
   range, and no smaller step came back from there. With itl4 = 20 a failed attempt gives up before
   it wanders, and the retry at a smaller step converges. Five runs that had stopped with
   itl4 = 200 (limit cycles at tt_1v20_27c and ff_bcs_1v14_85c, the DC steps at ss_1v14_0c, a tone
   segment at tt_1v20_27c and a channel slice at ss_1v14_85c, all on the extracted core) ran through
   with itl4 = 10 or 20, and the limit cycle at tt_1v20_27c read the same duty cycle and frequency
   (0.500062 and 2.2037 MHz, against 2.1994 MHz with reltol = 1e-5 and a 0.5 ns maximum step).

   That was not enough. A channel slice at ss_1v14_85c still stopped at 161.9 us with itl4 from 5
   to 50, and a tone segment that starts at the -1 dBFS peak stopped at 23.3 us with trapezoidal
   integration. In the second, the step had grown to 400 ns on the slow ramp near the peak, and the
   next step reached across the whole regeneration of the comparator, whose time constant is about
   a nanosecond. Newton iterations from the state before the flip cannot find the state after it
   in one step that long. A maximum step of 10 ns keeps every step within a few regeneration time
   constants. Both runs then went through, the tone segment took 1% more CPU time and 21% more time
   points, and the limit cycle at tt_1v20_27c read 2.1402 MHz against 2.1399 MHz with the 1 us
   maximum step. trtol = 1 stays, the value that XSPICE forces in the runs with the decoder.

KLU stops a run that the default solver completes
   KLU took 12% less CPU time than the default sparse solver on a limit cycle at tt_1v20_27c, with
   the same figures, but the channel at ss_1v14_85c stopped after 20.9 us with it ("cause
   unrecorded") and ran through with the sparse solver. The transient benches keep the default
   solver.

Channel run at ss_1v14_85c stops in a quiet part of the cycle
   A rerun of the netlist of commit 230857b stopped at the same instant, 0.970168 ms, at a step of
   1.25e-18 s with "cause unrecorded". The input was at +40% of full scale and mod had been high for
   0.5 us, so the DAC was at rest with its mod-high side closed (VREFP 0.4998 V, VREFN 0.2001 V,
   fbp 0.2004 V, fbn 0.4992 V). The comparator had just begun to regenerate (outp - outn at
   +105 mV, node b at 0.15 V and rising), and the step had grown to 3 to 10 ns. That time point did
   not converge in 200 iterations, nor did any retry down to the smallest step. The overlap at the
   DAC is not the cause. Non-overlapping drives with bare feedback nodes made the stop more
   frequent (at 0.108 ms, 0.220 ms, 0.288 ms and 1.088 ms in four runs), and the 0.108 ms case ran
   through 0.3 ms once each feedback node had 100 fF. At tt_1v20_27c with reltol = 1e-3, trtol = 7,
   or reltol = 3e-4 and trtol = 3, 40 us at +50% stopped in a ramp in 29 of 32 runs with MOS
   switches and in none of 3 with behavioural switches. The cause is the retry from the last
   iterate described above.

Stops that no iteration count or step recovers
   The itl4 and 10 ns settings above did not end the stops. A channel segment at tt_1v20_27c
   (+40% of full scale, extracted core, with the decoder) stopped at 112.919 us ("cause
   unrecorded"), and the same deck without the decoder's lines stopped at 66.3255 us ("trouble
   with node vrefp"), so the decoder is not needed for a stop. The second run stopped at the same
   instant with itl4 = 5, 10, 20 and 100: no earlier point needed more than five iterations, and at
   that point no iteration count and no step down to 1.25e-20 s converged. At a step of 1e-20 s
   every node with capacitance is held by its companion conductance, so an iterate that cannot
   converge there has left the circuit's equations, and the kit's compiled models take it as
   their start at every retry. mod was high and steady, the DAC at rest, and the comparator had
   begun to regenerate (node b from 73 to 120 mV in the last 25 ns, outp - outn at 90 mV), with
   the step cut from 10 ns to 4.6 ns. The step that failed was about as long as the latch's
   regeneration time constant, where C/h of the latch nodes cancels their positive-feedback
   transconductance and the Newton matrix is nearly singular; one Newton step from it lands far
   outside the supplies. vrefp is the first node in the list that is not a source, which fits all
   nodes failing together. The same deck ran through that instant to 114 us with a 5 ns or a
   2 ns maximum step, or with the replica resistor ideal, each a different trajectory. A 40 us
   run cost 133, 130, 148 and 160 CPU s with 10, 5, 3 and 2 ns maximum steps.

   So a stop is an event at some edges: four in the 6.3 ms of channel segments of the CI run of
   commit bd9e89c, three of them in the 1.26 ms at ff_1v26_85c, and none in its 4.04 ms of tone
   or 1.8 ms of DC steps, limit cycles and start-ups. A 2 ns maximum step in every run would cost
   about 20% more CPU time and was not shown to remove it. The long benches (tone, channel, DC
   steps, limit cycle and start-up) run through a runner that reruns a stopped run at once with
   other settings, which take other time points through the same edge (see "Rerun of a stopped
   run"), and prints the number of reruns with the figures.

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

A channel level at a clock-locked period
   With the decoder's first window moved to the release of reset (see "The first window a frame
   after reset"), ``signoff sim`` of the channel at tt_1v20_27c (extracted core) read 0.3493% of
   full scale against 0.2%. At +120 mV the modulator period there is 142.001 clocks of 256 MHz
   (554.7 ns), so over the 226 periods of a window the edges drift by only 0.27 clock against the
   clock, and the rounding of each high phase to whole clocks no longer averages out. The window
   from the tick at 12 us counted 22374 of 32092 clocks high (0.697183), while the duty of the same
   run's mod over that window, from its crossings of 0.6 V, is 0.699657: 2.5e-3 of duty, 1.5 mV
   at the input. A recount of that run's edges on a 256 MHz grid, with no synchronizer, over
   windows that start anywhere from 12 to 13.6 us, reads 1.66e-3 to 1.73e-3 low. The same level
   in the CI run of bd9e89c, windowed from the tick at 125 us, read 0.699622, 3.5e-5 from this
   run's analog duty: there
   the edges met the clock at phases where the rounding cancels, and which phases a run meets
   follows from its time steps as much as from the circuit. The other four levels at tt_1v20_27c
   moved by 1.2e-4 or less between the two windows. The cause is in the decoder's measurement: a
   noiseless run keeps a steady input's edges at the same few sampling phases. How often a steady
   level meets it was counted for an ideal modulator (``python3 tools/clock_lock.py``: 4001 duty
   cycles over +-80% of full scale, the zero-input limit cycle of 2.1402 MHz that the CI run of
   d6f5eb5 read at tt_1v20_27c on the extracted core, a random edge phase with a fixed seed, whole
   periods over about one frame on a 256 MHz grid): the counted duty was off by more than 2e-3
   (0.2% of full scale) at 0.22% of the levels and by more than 1e-3 at 0.85%, by 5.05e-3 at
   worst, and by 2.05e-4 rms.

   Fix: the channel and tone runs carry the circuit's own thermal noise. ngspice's devices are
   silent in a transient run, and silicon's are not: each edge of the modulator comes early or
   late by the noise integrated over the phase before it, and the edges after it keep that shift,
   so the sampling phases wander through a window. Each channel and tone run first runs the noise
   bench's deck at its corner from 1 kHz to 10 MHz and takes the lowest input-referred density in
   that band, the white floor of the resistors and the op-amp (126.2 nV/sqrt(Hz) at tt_1v20_27c,
   at 251 kHz); flicker noise below it, the op-amp's rise above it and the comparator's noise are
   left out, so the runs hold less noise than the circuit makes. A seeded source of that density
   (one Gaussian sample every 20 ns, fixed seed, ``benches/thermal.py``) sits in series with the
   differential input. At +120 mV the white floor moves each high phase by 0.31 ns rms and each
   low phase by 0.09 ns. ``signoff sim`` of the channel at tt_1v20_27c then read 22435 of 32080
   clocks high at +120 mV (0.699345) and 0.0263% of full scale over the five levels, against
   0.3493% without the noise; the segment at +120 mV took 381 CPU s against 365 s without it, run
   side by side on an otherwise idle machine. The CI run of commit 33d802f read the same figure
   there, and 0.0312% at ss_1v14_0c, 0.0269% at ss_1v14_85c, 0.0378% at ff_1v26_0c and 0.0575% at
   ff_1v26_85c, with floors of 108 to 144.7 nV/sqrt(Hz). The same count for the ideal modulator with that
   floor (``python3 tools/clock_lock.py``, same levels and seed) leaves 0.07% of the levels off by
   more than 2e-3 and 0.45% by more than 1e-3, 3.01e-3 at worst and 1.96e-4 rms: the white floor
   alone narrows the locked levels but does not remove them. A steady input that lands on one
   still reads up to about 0.3% of full scale off in one window. Deliberate dither of the period,
   or the fine time interpolation planned for the stretch row, would remove that; neither is
   built.

   The tone carries the same noise. ``signoff sim`` of the tone at tt_1v20_27c (extracted core) read 61.8 dB with
   it, against 66.29 dB without it in the CI run of commit d6f5eb5 (and 63.81 dB in that of
   4d6213e, with other time points). Its residual over 20 codes, 0.154 mV rms at the input, is
   about the 0.13 mV that the architecture's SNDR budget gives to clock quantisation and the
   alignment residual for an ideal modulator, whose edges meet the clock at random phases; the
   noiseless runs met fewer phases, and their figure followed the time points.

The decoder's path in a clone with a capital letter
   A clean-clone CI run of commit 61f87a2 in a temporary folder named with capitals
   (``/tmp/tmp.fDV6NGCEFM``) hung: the tone's four segments sat for 59 minutes with 0 s of CPU time
   each, and every channel segment stopped in every retry. ngspice lowercases the whole d_cosim
   model line, the quoted path in sim_args with it, so Icarus was asked for
   ``/tmp/tmp.fdv6ngcefm/.../cowrie_decoder_monitor.vvp``, found nothing ("Unable to open input
   file"), and d_cosim then waited for ever on the co-simulator. Earlier clones had lowercase paths.
   Fix: the deck names the executable in the run folder, where the runner links it under its
   lowercase name, and the runner stops a segment at once when its log says that a file could not
   be opened, instead of waiting for signoff's time-out. A 150 us deck of the decoder alone, run
   from a folder named with capitals, then loaded the executable and wrote its windows.

Decoder flow
------------

The decoder is placed and routed by the stock OpenROAD flow on sg13g2_stdcell at 256 MHz, with
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty as the flow's two corners, so that
it repairs setup and hold at both, and a 5% derate, early and late, in the SDC. ``python3
flow/decoder_flow.py`` (``make flow``, or the command bench decoder_flow) runs it from the RTL to
a routed design with fill cells. The final report gives only the worse of the two corners, so the
script then times the final database in OpenSTA at each corner with the flow's own extracted
parasitics, and fails unless the worse of those agrees with the flow's figure within 5 ps. The
flow extracts one set of parasitics, which both corners share. mod and rst_n change at any time
and enter two-flop synchronizers, so each keeps a 1 ns bound to its synchronizer and no hold or
removal check. The outputs have a fifth of the period outside.

The first settings met at both corners. The command bench decoder_flow in the CI run of commit
7c1e95f gave the figures below (the run time is that of an earlier ``signoff sim`` on two threads,
of the RTL before the window rules' last change):

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Figure
     - Value
   * - setup slack, slow and fast
     - 0.300 ns and 0.8525 ns
   * - hold slack, slow and fast
     - 0.2777 ns and 0.1164 ns
   * - detailed-route violations
     - 0
   * - standard cells, without the 15,427 fill cells (the kit has no tap cells)
     - 2,547
   * - standard-cell area, from the flow's final metrics
     - 44,857 um2
   * - die
     - 352.3 um by 352.3 um, from a core utilization of 40%
   * - power at 256 MHz, slow and fast, OpenSTA's default activity
     - 10.1 mW and 15.5 mW
   * - run time (``signoff sim``)
     - 4 min 30 s, 448 CPU s

In that earlier run the longest path at the slow corner ran from ``newer_duty[0]`` through twelve cells to
``falling[12]``, the 13-bit difference of the oldest and newest duty cycles that the sequencer takes
in EVALUATE, and arrives 3.32 ns after its clock pin. Power comes from the flow's report_power with
OpenSTA's default activity, because no simulation activity is read. Every input toggles 0.1 times a
clock period at a duty of 0.5, the clock twice, and the registers and gates pass activity on from
their inputs, which overstates the counters' bits. The clock tree is 44% of the total. Detailed
routing takes about 170 s of the run.

The routed decoder is pictured in doc/cowrie_decoder_layout.png, drawn by ``layout/picture.py``
from the flow's 6_final.gds (``make pictures``, which runs the flow first if its GDS is missing or
older than the RTL and the flow's files).

Power of both corners read from the slow one
   The final report names the corners in its path reports as well as in its power section, and the
   first reading took the first total after each corner's name, which gave the slow corner's
   9.76 mW for both. The totals are now read from the power section alone, and a test holds them
   with a path report ahead of that section.

Bias
----

Replica resistor length
   The replica resistor was first drawn 141 um long, which is 208.6 kOhm in ngspice against the
   integrator's 200 kOhm. It now uses the integrator's own unit (w = 1 um, l = 135.2 um).

Replica amplifier output stage in triode at ff_1v26_85c
   At ff_1v26_85c the sink XMK needs only 0.12 V of gate voltage, which pulled the amplifier's
   output below the vdsat of its NMOS load XML2 (0.123 V against 0.209 V). The loop gain fell to
   27 dB, the replica resistor's far end settled at 0.18 V instead of VREFN, and the replica
   current was 7% high. The loads XML1 and XML2 are now 4u/4u, which lowers their vdsat, the loop
   gain there is 35 dB, and XMK keeps 54 mV over its vdsat. A wider or longer XMK did not help,
   because its vdsat stays near 0.14 V in weak inversion at 85 C while its drain is held at VREFN.

Replica loop could not be opened
   The replica loop closed inside ``cowrie_bias``, so no testbench could break it. The loop is now
   the subcircuit ``cowrie_bias_replica``, whose amplifier output (drive) and the gates that it
   controls (sink) are separate ports, joined at g in ``cowrie_bias``. Its phase margin is 79 to 81
   degrees at every corner and crossing.

Layout
------

Gate bar of the device generator too close to the drain straps
   The generator's joined-gate bar sits 0.15 um from the outer drain and source metal2 (M2.b), and
   it is drawn on single-finger devices too. Gates are left apart and each is tied by its own stub.

Poly resistors without EXTBlock
   Magic writes rppd without EXTBlock (111/0), so LVS saw no resistor. A KLayout step after Magic
   (``layout/extblock.py``) adds EXTBlock over the resistor poly, grown by 0.18 um.

Mirrored columns shorted an output
   XM23's fingers were placed with the left-hand column indices, which shorted outn to vssa in LVS.
   Devices on the right-hand side use mirrored indices.

Narrow cross-coupled fingers cut the hysteresis
   Drawing XMX as two 1.5 um fingers instead of one 3 um finger cut the hysteresis from 182.6 to
   160.3 mV at ss_1v14_0c, because narrow fingers change the current ratio against the 1 um diode
   loads. XMX is now four fingers of 4 um, the unit of the diode load's single finger, and the
   schematic carries ng = 4. The input pair is drawn in two fingers a device for its A B B A
   pattern, and the schematic carries ng = 2 so that both agree.

Unequal wiring on a and b
   In the first cut at the 4u latch fingers, a ran on the upper track, and signoff's extraction of
   that drawing gave 16.6 fF of wiring on a against 15.3 fF on b. The drains of a are the outer
   ones of the A B B A array, so they sit beside the dummies and the well on t (1.97 fF to t
   against 0.72 fF for b), and every stub from the latch to a crossed the track of b (figures of
   the drawing with a 7.8u/1.4u pair and three cross fingers, before the pair became 9.8u/1u). The
   dummies' inner diffusions are now tied on metal1 only, a takes the lower track so that the
   longer stubs fall to b, and the gate stubs of XMO1 and XMO2 are moved 0.2 um away from c and o.
   The tracks were also spaced 1 um apart, which cut their coupling from 5.8 to 3.9 fF. a and b
   then carried 13.9 and 14.0 fF. With the 9.8u/1u pair and four cross fingers, the extraction in
   the CI run of commit 769eb0f gives 16.76 fF on a and 16.35 fF on b, with 4.82 fF between them.

Pair drains against the diode drains
   With the 9.8u/1u pair the outer drains of the A B B A array came 0.38 um from the diode loads'
   drains below them, and their metal2 stubs broke the M2.b spacing. The pair now stands off far
   enough that the two stubs are 0.55 um apart.

Cross pair with an even finger count
   The device generator names its even diffusions drains. With four fingers a device those are the
   outer ones, so the cross pair is drawn with its vias on the odd diffusions and its sources on
   the outer ones, which keeps a and b off the outer junctions. With the vias left on the even
   diffusions, LVS found the cross pair's drains open.

Coupling from a bias track into the summing node
   The vb1 track next to inp coupled 2.0 fF onto inp and 0.015 fF onto inn. A free track between
   them cut the coupling to 0.63 fF.

Operating points at the extreme corners
   The devices that finding 24 of the design review names, at zero input on the extracted core,
   from ``signoff sim`` runs of the headroom bench on the netlists of commit 97dcca6: the least
   Vds over 5 to 10 us of the limit cycle, and the saturation voltage that the model gives a copy
   of the device at the same gate voltage (largest over the same time). Volts, margins in mV.

   ======================  =========  =========  ======  =========  ==========  ======
   device                  Vds ss0    vdsat ss0  margin  Vds ff85   vdsat ff85  margin
   ======================  =========  =========  ======  =========  ==========  ======
   comparator tail XMT     0.2717     0.1012     170.6   0.4484     0.1392      309.2
   op-amp tail XM3         0.3028     0.1278     175.0   0.4947     0.1820      312.7
   CMFB tails XM13, XM14   0.2252     0.1280     97.3    0.3832     0.1825      200.7
   op-amp loads            0.3930     0.1648     228.3   0.3257     0.2612      64.5
   bias sink XMK           0.1992     0.1054     93.8    0.1974     0.1437      53.7
   ======================  =========  =========  ======  =========  ==========  ======

   Every device keeps 50 mV or more over its saturation voltage at both corners; the least are
   the op-amp loads and the bias sink at ff_1v26_85c. At ss_1v14_85c the CMFB tails kept 61.1 mV
   and the bias sink 60.7 mV. Every margin of the headroom bench, and the comparator tail at the
   -1 dBFS peaks, is a row of 50 mV at every corner and crossing. At the crossing ss_bcs_1v14_85c
   the CMFB tails kept only 24.8 mV (0.2041 V against a vdsat of 0.1793 V) until the sense pairs
   got wells of their own (see "CMFB tails short of headroom at ss_bcs_1v14_85c"), and the bias
   sink keeps 54.9 mV there.

Schematic and extracted, side by side
   The limit cycle and both phase margins of the op-amp in the integrator, with the resized
   comparator and 1.25 pF integrating capacitors. The schematic figures are ``signoff sim`` runs
   with ``--schematic`` of the netlists of commit 56afe6a, the extracted ones come from the CI run
   of commit 769eb0f (the drawn op-amp and comparator from their layout, the bias cell and the DAC
   from their schematics). Frequencies in MHz, margins in degrees; a dash is a figure that was not
   run on the schematic.

   ==================  ==========  =========  ===========  ==========  ===========  ==========
   corner              LC sch.     LC extr.   PM diff sch  PM diff ex  PM CMFB sch  PM CMFB ex
   ==================  ==========  =========  ===========  ==========  ===========  ==========
   ss_1v14_0c          1.7289      1.6931     \-           80.5        \-           74.82
   ss_1v14_85c         1.6949      1.6705     \-           79.81       \-           73.22
   tt_1v20_27c         2.1199      2.0886     \-           75.35       \-           70.88
   ff_1v26_0c          2.773       2.7365     72.42        70.08       71.48        67.54
   ff_1v26_85c         2.9355      2.9042     72.17        69.88       69.58        65.64
   ss_bcs_1v14_85c     2.6522      2.6136     \-           72.31       \-           66.06
   ff_wcs_1v26_0c      1.7657      1.7417     \-           76.37       \-           74.45
   ff_bcs_1v14_85c     2.9574      2.9251     72.81        70.55       69.31        65.4
   ==================  ==========  =========  ===========  ==========  ===========  ==========

   Extraction now lowers the limit cycle by 1.1 to 2.1%, against 2.0 to 3.1% with the first cut's
   comparator, whose smaller latch nodes felt the wiring more. Both margins stay above the aim of
   62 degrees at the fast corners on the schematic and after extraction. The limit-cycle range
   keeps 11.4% above 1.5 MHz and 17.0% below 3.5 MHz after extraction, and the 30 mismatch samples
   of each slow corner stay 9.2% or more above 1.5 MHz.

   The first cut's figures (netlists of commit 97dcca6, CI run of commit bd9e89c) were 1.6457 and
   1.5951 MHz at ss_1v14_0c and 3.327 and 3.2592 MHz at ff_1v26_85c (schematic and extracted), with
   margins of 71.53 and 69.4 degrees (differential) and 70.1 and 66.42 degrees (CMFB) at
   ff_1v26_85c.

Simulation cost
---------------

Extracted core costs 60% more a time point
   The extracted netlists carry every finger as a device of its own (42 devices in the op-amp and
   28 in the comparator, against 23 and 17 in the schematics) and 182 wiring capacitors. At
   tt_1v20_27c a 30 us limit cycle took the same 17,025 time points as the schematic and 101 CPU s
   against 63 s. The signoff extraction does not merge parallel fingers.

Records shorter than they need
   The offset bench read the same offset from 10 us as from 20 us (within 0.3 uV on four mismatch
   samples), so each sample ran 10 us. It now also gives the limit cycle of each mismatch sample,
   which settles within 2 us of the start: on six samples at ss_1v14_85c (schematic), whole periods
   from 2 to 9 us read the same frequency as those from 4 to 30 us within 1e-5 MHz and the same duty
   within 1e-6, so each sample runs 9 us and is scored from 2 us, which leaves ten whole periods at
   1.5 MHz. The DC steps read the same duty cycles with 9 us a level
   as with 14.5 us (within 8e-6 at the levels compared at ss_1v14_0c), which still leaves three
   whole periods at -80% at the slowest corner.

Tone record longer than the wall-time budget
   The 2.9 ms tone that 20 scored codes need took about 2 CPU s a simulated us on the extracted core
   at tt_1v20_27c, about 96 minutes in one ngspice run. It now runs as four segments side by side,
   each from power-up and each 1.01 ms long, with the source of each started five frames (625 us,
   225 degrees of the tone) after the previous one and its codes placed 625 us later. Each segment
   scores 5 codes (the first code after reset has no older neighbour for the correction and is not
   scored, and the last scored code leaves the decoder a frame after its window), and the 20 codes
   of the four lie on one grid of frames and are fitted together. Four segments cost 7% more CPU
   time than three (4.04 ms against 3.78 ms simulated) for a fifth less wall time, since the tone
   starts late among the benches.

Channel record: five levels in one run
   The channel ran its five levels one after another in a 1.4 ms run. In the CI run of commit
   49a0c9a (extracted core) it stopped at ff_1v26_85c at 506 us with "timestep too small", and the
   other corners were still running when the bench's 80 minutes ran out, with eight cores shared by
   all benches. Each level now runs as a segment of its own from power-up, 252 us long, side by side.
   The decoder's first window (tick at 125 us to tick at 250 us) lies wholly at the level, and the
   testbench monitor writes each window's counts as it closes, so the run ends there and not a frame
   later with the code. That is 1.26 ms a corner instead of 1.4 ms, in the wall time of 252 us.

The first window a frame after reset
   The decoder's frame counter left reset at zero, so its first tick came 32,000 clocks after the
   release and each channel segment spent 125 us of its 252 us, and each tone segment 125 us of
   its 1.01 ms, before the first window opened. The counter now leaves reset at its last count:
   the first tick comes on the first clock after the release, and the first code two frames after
   it instead of three. The synchronizer and the edge detector now leave reset full of ones, so a
   modulator that is already high at the release gives no rising edge; before, that false edge
   came when no tick was armed and did nothing, but with a tick armed at once it would have opened
   the first window in mid-period. A 400 us Icarus run of the RTL with a 30% square wave of 555.3
   ns, released while high, opened the first window at the first real rising edge (572 ns) and
   gave its first code at 250.5 us. The benches hold reset for 12 us, long enough for the loop to
   settle from its operating point (see benches/decoder.inc for the runs that set it), so a
   channel segment is 139 us and a tone segment 892 us: 3.5 ms instead of 6.3 ms for the channel
   over five corners, and 3.6 ms instead of 4.04 ms for the tone. Moving the window to a new place
   in the run also moved the channel's figure at tt_1v20_27c (see "A channel level at a
   clock-locked period").

Decoder testbench at two and a half minutes of CPU time
   The first decoder_tb took 152 s of CPU time for 6.6 million clocks. Its reference ran a whole
   step through an automatic task on every clock, in an always block of its own, and the stall
   cases ran two frames of square wave before the stall. The decoder alone runs at about 200,000
   clocks a second in Icarus here. The reference now takes its whole step only in a clock with a
   tick or a rising edge and shares one always block with the output checks, and most stalls
   start at the release, so the 24 cases run 4.9 million clocks. A ``signoff sim`` of the bench
   took 43 s of CPU time on a shared machine.

Bench time-outs sized for a run alone
   The first CI run of the one-level channel segments (commit 994cffc) gave the channel 40 and the
   tone 70 minutes, the time each took run alone. With every corner's segments side by side, each
   ngspice run had about a third of a core, and at 30 minutes the channel segments at
   tt_1v20_27c had 340 of the about 800 CPU s they need, while signoff had started the tone only
   23 minutes in. That run was stopped there. The time-outs are now 100 minutes for both, and the
   runs of the other long benches yield to the tone (niceness 10 against 0).

Rerun of a stopped run
   A segment of the tone or the channel, or a run of the DC steps, limit cycle or start-up, that
   stops with "timestep too small" is run again at once, from the deck as written, with each of
   these in turn until one runs through: Gear with a 2 ns maximum step, trapezoidal integration
   with 2 ns, Gear with 5 ns, and trapezoidal integration with the 10 ns step. A stop in the last
   fails the bench, and the number of reruns is printed with the bench's figures
   (segment_reruns, reruns). In the CI run of commit bd9e89c, four channel segments stopped with
   the first settings (tt_1v20_27c at +40% at 112.919 us, and three at ff_1v26_85c between 142
   and 205 us); the segment at zero input at ff_1v26_85c stopped again with trapezoidal
   integration and with trapezoidal integration and a 5 ns step, and failed the bench. Run alone,
   the same segment ran through with Gear at 2 ns, trapezoidal at 2 ns and Gear at 5 ns, and
   counted 15975 of 31944, 16002 of 31986 and 15979 of 31943 clocks high in its window (duty
   0.500094, 0.500281 and 0.500235). Single windows of the same segment thus differ by up to
   1.9e-4 in duty between settings, 0.04% of full scale when referred to the input, which is the
   resolution of a channel figure taken from a rerun. With the reruns started at once, a
   ``signoff sim`` of the channel at ff_1v26_85c (commit 1c9bc27, extracted core) saw the same
   three segments stop with the first settings, reran each with Gear and a 2 ns step, and read
   0.0152% of full scale, in 31 minutes of wall time for that corner alone.
   On the 30 us limit cycle at tt_1v20_27c (extracted core) the four rerun settings read 2.1408,
   2.1383, 2.1409 and 2.1391 MHz against 2.1402 MHz with the first settings (0.1% or less), and
   all five read a duty cycle of 0.50008 at zero input.
   A late stop costs the wall time of a whole segment again. In a ``signoff sim`` of the tone at
   tt_1v20_27c with the decoder's first window at 12 us (889 us segments, four side by side), the
   segment whose source starts at 450 degrees stopped at 843.996 us with "trouble with node vrefp",
   43 minutes into the run, when the other three had their six codes; its rerun with Gear and a
   2 ns step was stopped by hand after 5 minutes, so that run gave no SINAD. In the CI run of
   commit 4d6213e it stopped at the same instant, and its rerun with Gear and a 2 ns step ran
   through 25 minutes after the other segments had ended (63.81 dB). The tone's segments now start
   with Gear and a 2 ns step, and in the CI run of commit d6f5eb5 none stopped (66.29 dB).

