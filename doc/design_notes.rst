Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures are from the schematic unless an entry says otherwise; the entries under Drawn core and
the two on the drawn control and comparator give extracted figures.

Network and control
-------------------

Operating point at slow
   The control's delay test stopped at slow (ss, 1.08 V, -40 C) with "timestep too small" in the
   initial operating point. vx has no DC path in phi1, and the latches gave gmin stepping nothing to
   hold on to. Every filter bench now starts with ``.ic`` on vx and vout, which is also how the
   benches preset the filter's state.

Phase delays too long
   Four 0.5 um inverters made phi2d fall 1.5 ns after phi2 at slow and 85 C, half of the 3 ns gap.
   Two stages give 0.44 to 1.0 ns over the corners, inside the gap with room for the buffers.

Replica delay
   The first RC (rppd 31 kOhm, 0.2 pF) stored the direction 6.4 ns after phi2 at slow, which costs
   transfer time. With 24 kOhm the direction is stored 5.2 ns after phi2 at slow, 3.8 ns at typical
   and 2.8 ns at fast.

Late flag latch
   A separate D latch for ``late`` cost 18 transistors. The fine latch is now cleared at the start of
   phi2, while no direction is stored, instead of in phi1. It then holds its state through phi1, so
   ``late`` is its complement and is valid from phi2's fall to the next phi2 rise.

Enable glitch at phi2 rise
   With the fine latch cleared at phi2 rise, en23 could drop for about a gate delay if the armed
   latch was reset by phi2 at the same moment. The armed latch is now reset by the direction window
   (rdy), a few nanoseconds later.

Timestep failures at vcm
   Whole-filter runs stopped with "timestep too small, trouble with node vcm" (once phi1) at
   different times for different step limits and tolerances. The node named is not the cause: it is
   the first node in the matrix that no source fixes, and a node added ahead of it takes the name.
   We cut the circuit down, one corner at a time, with the step limit at 2 ns:

   - The step bench fails at every corner within 30 to 100 s (typical at 262.87 ns).
   - The core alone (comparator, control, sources, a capacitor network) fails at slow at 584 ns.
   - The core with ideal current sources still fails, and so does the control alone inside the loop
     with a behavioural comparator and ideal sources (slow at 0.97 us, typical at 1.18 us).
   - The control alone, with its comparator inputs driven by PWL sources or by RC-smoothed steps,
     runs clean at every corner.

   Every failure falls 8 to 42 ns into phi2, on the comparator output edge that sets a control latch,
   so it needs the loop closed through the control's latches. Replacing every passive by an ideal one
   and raising itl4 changed nothing. trtol=1, maxord=1 or chgtol=1e-15 remove it, at three to five
   times the cost of the 0.1 ns limit. The core at 0.3 and 0.5 ns still failed at typical and fast
   and ran through at 0.2 ns at every corner, and one of the ten dc runs at typical had failed at
   0.2 ns before. The cause is therefore not found, and every filter bench keeps ``tran 0.1n``. At
   that limit a cycle takes about 4,700 Newton iterations and 8 to 11 CPU-seconds; at 0.5 ns it would
   take about 3,500, so the limit is not what makes a cycle expensive.
   A 0.5 pF cap_cmim decoupling vcm inside the network is kept, since it
   holds vcm against the S2 charge step that the pin's 1 kOhm would pass.

   A later look (2026-12-25, copies of the CI transfer deck at slow, sample 1, cut to five periods,
   and of the step deck at fast) found what the message hides. With ngspice's ``set ngdebug`` the
   failing runs print "non-convergence, node vcm is nan" at every iteration after the first
   failure: one Newton iterate turns every node into NaN, and ngspice goes on from that iterate, so
   each smaller step fails again down to 6.25e-22 s. vcm is named because it is the first node of
   the matrix. The shortest reproduction is the five-period transfer deck at reltol 1e-3 and a
   0.5 ns limit, which stops at 166.6 ns (16.6 ns into a phi2) after 17 CPU-seconds; failing runs
   take 9 to 12 iterations a time point before they stop, against 3 in a clean run. With every
   rppd replaced by a linear resistor of the same value it still stops, so the NaN comes from a
   PSP103 evaluation; which device could not be read from ngspice. What else was tried at the
   0.5 ns limit, and its outcome at slow (five periods) and at fast (step bench):

   ================================== ==========================================
   Change                             Outcome
   ================================== ==========================================
   cshunt 1e-17, 1e-16, 1e-15 F       stops at 65 to 460 ns
   rshunt 1e12 Ohm                    stops at 167 ns
   rshunt 1e9 Ohm                     runs through (but loads vx with 1 nA)
   trap in place of gear, reltol 1e-3 runs through at slow, stops at fast at 259 ns
   KLU in place of Sparse 1.3         runs further, stops at slow (758 ns) and fast
   pivrel 0.1, pivtol 1e-10           no operating point
   reltol 1e-4 (the configuration's)  runs through with Sparse, stops at fast with KLU
   ================================== ==========================================

   So the 0.1 ns limit stays. It is not what makes a cycle costly: at slow a period takes about
   4,600 Newton iterations, and 86% of the CPU time is the devices' load, about 3.8 ms an
   iteration for the 380 MOS of the schematic filter.

Cost of a run
   Transfer time is a figure in nanoseconds, and the transfer bench now runs at reltol 1e-3, while
   the step and dc benches keep the configuration's 1e-4 for their millivolts. On sample 1 at slow
   the full transfer run took 320 and 290 CPU-seconds at -40 and 85 C, about half of the 1e-4 runs,
   and worst_ns moved from 21.74 to 21.72 ns and from 22.23 to 21.93 ns. The step bench at fast
   shows why the millivolt benches keep 1e-4: at 1e-3 its gain moved by 0.0001 but its held-output
   step by 0.4 mV (2.21 against 2.61 mV).

   The dc bench ran its ten runs one after the other in one ngspice, 40 minutes at one corner on the
   schematic, and past its 90-minute limit on the extracted core on a loaded machine (Whole run on
   the extracted core), over the 20 minutes that a bench may take. It is
   now a command (bench/dc.py) that writes the ten runs of bench/dc.sp into folders of their own
   and runs them five at a time, each in its own single-threaded ngspice, then fits them together
   with measure.dcfit as before. At typical on the schematic it reads the same 0.72 mV and
   1.96 mV as the single-ngspice bench, and took 6 minutes of wall time on a loaded machine.
   signoff gives a command the netlist of one cell, so the dc command takes the core's (with its
   wire estimates, or extracted where the configuration gives its layout) and includes the network
   and the filter's top level from the project. On the extracted core it gives the fine latch's
   .nodeset under the extracted name (xcontrol_ff), since signoff maps schematic names only in
   decks.

   The fresh-clone CI run of 2026-12-25 morning (.ci/run, empty HOME, 8 cores) took 44 minutes of
   wall time and 296 CPU-minutes, against 81 minutes and 426 CPU-minutes the night before. The dc
   bench took 16 to 17 minutes a corner. While the three dc corners ran their five runs each, the
   machine carried about 20 ngspice runs, and the step runs beside them took 20 to 21 minutes.

   On the extracted core a period costs about 1.36 times the schematic's (five periods of the
   transfer deck at slow: 22,274 iterations and 139 CPU-seconds against 23,125 and 102), from the
   extracted core's 503 MOS against 380 and its 1,692 wiring capacitors.

Repeated time rows
   In the CI run of 2026-12-24 the DC script refused one run at slow because its table printed
   the breakpoint 2.4972 us three times: ngspice settles at a breakpoint and may print it more than
   once. The table reader keeps the last row at a repeated time and still refuses time that runs
   backwards. The run then gives 1.49 mV.

Operating point with phi1 low
   With both clocks low at t = 0, the latches have no defined state and the operating point failed at
   slow. The fixture starts phi1 high, which clears the latches, and a nodeset gives the fine latch
   (the one latch that phi1 does not clear) its state.

Control latency
   In the filter at slow, the control took 1.05 ns from the comparator's outp to E2d and 1.17 ns from
   outn to S falling, against the 0.2 to 0.3 ns the budget allowed, so the overshoot to retrace grew
   by about 2 mV. The fine end is now one complex gate (cc and outn with up, or outp with dn) that
   pulls S down directly, with the fine latch set behind it, and E2u and E2d come from a NAND of
   the coarse latch. The control now takes 0.8 ns and 0.5 ns.

Control from standard cells
   The control is now drawn with the kit's standard cells for every plain gate, and with two own
   leaves where a gate does a special job: cbsc_replica (the RC with its long-channel receiver) and
   cbsc_finegate (the fine-end complex gate). It has 164 transistors instead of 188. The replica is
   driven by phi2 itself instead of the phi2 buffer, and the coarse crossing gate no longer waits for
   onb at an up crossing, where the comparator holds both outputs high for one inverter delay.

   A control-only bench with the comparator outputs driven by sources (four cycles: up, down, an up
   transfer left unfinished, down) gave these delays in ns, old and new, each from the middle of the
   input edge:

   ====================================  ===========  ===========  ===========
   Delay                                 typical      slow         fast
   ====================================  ===========  ===========  ===========
   phi2 rise to E1 (direction stored)    3.77 / 3.50  5.43 / 4.93  2.85 / 2.72
   outp to E1u fall (coarse end, up)     0.42 / 0.23  0.62 / 0.34  0.31 / 0.16
   outn to E1d fall (coarse end, down)   0.33 / 0.22  0.53 / 0.34  0.23 / 0.16
   outn to S fall (fine end, up)         0.26 / 0.24  0.41 / 0.36  0.19 / 0.18
   outp to S fall (fine end, down)       0.28 / 0.21  0.44 / 0.34  0.21 / 0.16
   ====================================  ===========  ===========  ===========

   The other edges (E2, en1, en23, late, S at phi2's rise and fall) moved by at most 0.51 ns, every
   one earlier except the rise of E2u (up to 14 ps later). No edge was added or lost.

Simulation cost of the drawn control
   The step bench at typical with the 0.1 ns step limit was run with the old and the drawn control
   side by side on the same machine. Per cycle, the drawn control takes 1,322 time points, 4,575
   Newton iterations and 14.2 CPU seconds, against 1,362, 4,760 and 17.1 s. Gain and cutoff agree
   to 0.0002 and 0.01 kHz.

   With the step limit at 0.5 ns, the drawn control ran the step bench through at typical and slow
   (630 time points and 8.4 CPU seconds a cycle at typical, gain and cutoff within 0.05% of the 0.1 ns
   run) but stopped at fast with "timestep too small" at vcm, 24.8 ns into a phi2, as outp fell at
   the end of the fine phase. The old control stopped at typical, 2.9 ns into a phi2, just after the
   comparator had flipped on the phi2 step of vx and before the direction was stored. The benches
   keep the 0.1 ns limit until the fast corner runs through.

Drawn control too slow on its wiring
   With the control drawn, the core bench at slow (signoff sim of signoff/cbsc_core.toml, core
   bench, extracted core) gave 48.0 ns for the down transfer and 47.5 ns for the up one, against
   31.5 ns from the schematic. The down transfer had not finished, and S fell with phi2d. The
   cause was the control's wiring on x1 gates. Its internal nets carried 10 to 25 fF of wire (up
   25 fF, dnb and upb 19.5 fF) and its outputs 21 to 29 fF. With the control's wiring capacitors
   taken out of the extracted netlist, the direction was stored 1.9 ns sooner and the
   comparator-to-E1 delay fell from 0.9 to 0.4 ns.

   We changed three things, with no change of logic:

   - The latches and the E gates are x2 cells: xup, xupb, xdn, xdnb, xcc and xccb are nand2_2, the
     four E gates are nor2_2, and xrdy is nor2b_2. The schematic keeps 164 transistors. The
     extraction splits each two-finger device, so the extracted core has 503 MOS instead of 459.
   - The direction latches and the gates on outp and outn sit at the left of the two rows, over the
     fine gate and next to the comparator's drops. The fine gate's PMOS sits beside its NMOS, and
     the replica's receiver follows them, under xrdy. The replica RC and its receiver are unchanged.
   - The control is 4 um wider, so the sources moved 4 um right. outp and outn now rise to the
     main channel 3.3 um apart with vss between them. At 0.65 um apart, in a first try, they
     coupled by 14 fF.

   Extracted wire, before and after, in fF:

   ===========  ======  =====
   Net          Before  After
   ===========  ======  =====
   outp         28.0    26.1
   outn         27.7    23.0
   up           25.2    12.2
   upb          19.5    14.0
   dnb          19.6    17.9
   sdb          14.1    4.0
   rcb          7.2     3.3
   sfb          14.6    16.7
   dir          8.8     12.2
   ===========  ======  =====

   The same run at slow, in ns after phi2 rises:

   ================================  ==============  ==============
   Event                             Down, before    Down, after
   ================================  ==============  ==============
   E1 rise (direction stored)        6.25            5.27
   S rise                            6.46            5.62
   coarse crossing (outn rise)       28.56           27.61
   E1 fall                           29.27           28.16
   E2 rise                           29.63           28.40
   S fall                            48.04 (forced)  46.19
   ================================  ==============  ==============

   ================================  ==============  ==============
   Event                             Up, before      Up, after
   ================================  ==============  ==============
   E1 rise (direction stored)        6.18            5.24
   S rise                            6.35            5.56
   coarse crossing (outp rise)       26.00           25.01
   E1 fall                           26.74           25.60
   E2 rise                           27.11           25.84
   fine crossing (outp fall)         46.58           43.56
   S fall                            47.49           44.40
   ================================  ==============  ==============

   The comparator-to-E1 delay fell from 0.71 and 0.74 ns to 0.55 and 0.59 ns. The fine end (outp
   to S) fell from 0.91 to 0.84 ns. The worst transfer of the core bench is now 46.2 ns at slow,
   38.3 ns at typical and 34.8 ns at fast, against 48.0, 40.0 and 36.0 ns before. The 40 ns limit
   is still missed at slow.

   The rest of the control's delay is in three places:

   - xcrb (a22oi_1, which has no x2) takes 0.3 ns from outp to crb.
   - sfb still crosses both rows to xsb and xfsetb (16.7 fF).
   - S rises about 0.3 ns after E1, through xdir and the four-input xsb.

Held-output step at phi2's fall
   vout stepped by +6 to +12 mV at typical and up to +16 mV at fast when phi2 fell, nearly in
   proportion to vout, and kept the step into the next phi2, so falling transfers ran longer than
   rising ones. Held at five levels over +/-200 mV in a scratch deck, the step split into about
   +3 mV from S4 and S7 turning off through the vx island, a part of S8's channel charge that grew
   with vout (S7 has already isolated Cs2's other plate, so the charge has nowhere else to go), and
   +1.7 or -2.5 mV from the comparator enables. S8 is now a 0.25 um long pair (NMOS 1 um, PMOS 2 um)
   with half-size dummies on vout driven by the inverse phases, and a PMOS dummy on vx under phi2.
   The scratch deck then gave +0.06 to +0.24 and -0.36 mV at typical, +0.43 to -0.99 mV at slow and
   -0.24 to +0.69 mV at fast, against 0.8 to 12.2 mV before.

   Before the threshold shifts were added, the step bench gave a hold step of 0.26 mV at typical, 0.91 mV at slow and 0.59 mV at
   fast, with gain 0.982 to 0.988 and cutoff 288.8 to 290.3 kHz. The bench takes the step over the
   cycles of its own run only, where vout spans about +/-100 mV. Short runs held at +/-200 mV and
   then stepped across the full 400 mV give, over every cycle that is not late:

   ======= ===================== ===========================
   Corner  Held at +/-200 mV     Step bench and 400 mV steps
   ======= ===================== ===========================
   typical -0.45 to +0.06 mV     -0.45 to +0.21 mV
   slow    -0.43 to +0.25 mV     -0.91 to +0.25 mV
   fast    -0.34 to +0.37 mV     -0.34 to +0.60 mV
   ======= ===================== ===========================

   A 400 mV input step leaves 1 to 9 late cycles in a row, and those show up to 1.3 mV at slow and
   1.6 mV at fast, but their output is not valid anyway.

   With the step gone, the transfer bench at slow, 1.08 V (nominal, threshold shifts on) gives
   31.0 and 32.6 ns at the rising zero crossing and 31.1 and 31.5 ns at the falling one, at -40 and
   85 C, so the sign-off configuration keeps the rising crossing, the worse at 85 C.

   The figures above compare vout at the end of phi2 with vout just before the next phi2, which is
   how the step was first seen. Read over the whole hold window, vout still rises after phi2 falls
   and drops back at phi1's fall: in the step bench by up to +2.9 mV at slow and +4.2 mV at fast,
   and in the dc bench by up to 3.2 and 4.6 mV (signoff sim of 2026-12-24, this version), while
   the net step stays at 0.66 mV or less. The dummies cancel the charge that stays on vout, not its
   timing. The held-output measurement now takes the largest excursion in the window, so the two
   hold-step rows stand unmet on the pending list. The S8 dummies above were the first attempt.

   We found the kicks with a scratch copy of the step deck: the input held at one level, four
   periods, the benches' ``.ic``, and a 0 V source in series with every switch terminal on vx and
   vout, whose current was integrated over each edge. At +100 mV, with charge counted positive
   into the node (fC):

   ============================================  ========  ========  ========
   Edge and device                               typical   slow      fast
   ============================================  ========  ========  ========
   phi2 fall, S4 and S7 onto vx                  +0.87     +0.70     +1.06
   phi2 fall, vx dummy XM43 (1 um)               -1.65     -1.37     -1.88
   phi2 fall, S8 onto vout                       +1.59     +1.09     +2.17
   phi2 fall, S8 dummies XM41 and XM42           -0.80     -0.69     -0.80
   phi2d fall, comparator input XM1A             +1.25     +1.28     +1.26
   hold, XM1A as the tail node drifts up         +0.21     +0.17     +0.20
   phi1 rise, every switch                       0.00      0.00      0.00
   phi1 fall, XM1A as the first stage turns on   -1.66     -1.61     -1.71
   ============================================  ========  ========  ========

   vout moves about 1.8 mV for each fC put on vout and 1.7 mV for each fC put on vx. The rise after
   phi2 falls is therefore mostly the comparator's first stage giving back its gate charge when en1
   falls, plus the net of S8 and its dummies, less a vx dummy twice the size that S4 and S7 need.
   The drop at phi1's fall is the first stage taking the charge again, and nothing else switches
   then. Nearly all of S8's channel stays on vout, because S7 has isolated Cs2 by then, so
   half-size dummies are too small. S8's own charge also depends on the level, +0.75 to +2.22 fC
   over -200 to +100 mV at fast and +0.84 to +1.50 fC over -200 to +200 mV at slow, not
   monotonic. The first stage's charge is the same at the three corners to 3%.

   Attempt 2 balanced each kick at its own edge:

   - XM43 halved to 0.5 um, for the half of S4's and S7's channels that lands on vx.
   - S8's dummies resized to 0.25 um (NMOS) and 1.25 um (PMOS), both 0.25 um long, from a fit of
     their measured charge to S8's at -200 to +200 mV and the three corners.
   - A new NMOS XM44 (1.2/0.13 um) with its gate on en1 and both terminals on vx. Its gate never
     rises above vx, so no channel forms and only its overlap couples, which tracks the first
     stage's charge to +/-10% over the corners (the supply). A PMOS channel dummy on en1 varies by
     -16% and +17% at slow and fast. en1 is brought out of the core to the network for it.

   In the scratch deck the level after each edge then stayed within 0.6 mV of the sample at every
   corner and level tried, but the figure did not improve, because the edges now showed spikes:

   ========  =======  ====================  ==============================
   Corner    Level    Hold step             Level 49 ns after phi2's fall
   ========  =======  ====================  ==============================
   typical   -200 mV  +3.38, -1.64 mV       +0.11 mV
   typical   +200 mV  +4.17, -2.09 mV       -0.37 mV
   slow      -200 mV  +2.98 mV              +0.56 mV
   slow      0 mV     +2.35, -1.45 mV       -0.30 mV
   fast      -200 mV  +3.96, -2.71 mV       -0.52 mV
   fast      +100 mV  +5.50, -1.74 mV       +0.45 mV
   ========  =======  ====================  ==============================

   S8's PMOS turns off as p2db rises, and its dummy (gate p2d) turns on one inverter later, so
   about 2 fC sits on vout for 0.1 ns. XM44 also takes its charge within 0.1 ns of en1's fall,
   while the first stage gives its charge back over about 0.5 ns as its tail node floats up.

   Attempt 3 kept those sizes and moved the two dummies onto the timing of their own kicks:

   - XM42, the PMOS dummy of S8, is driven by p2dd, two small inverters from p2x2, which falls as
     p2db rises.
   - XM44's gate (en1k) follows en1 through a PMOS pass device (1/0.13 um) with a weak NMOS
     (0.15/1 um) beside it. en1k rises with en1, as the first stage takes its charge at once,
     and falls fast only to about the PMOS threshold and then over about half a nanosecond, as
     the first stage gives its charge back. Two inverters with a weak pull-down, tried first,
     turned the dummy on 0.1 ns after the first stage and left a 3 mV dip at phi1's fall.

   In the scratch deck this gave +2.50 and -1.29 mV at fast (+100 mV) and +1.21 and -0.98 mV at
   slow (0 mV), against 5.50 and 2.35 mV with attempt 2. The step bench (signoff sim of 2026-12-24
   night, schematic, on that version, before the threshold resistor was narrowed) gives:

   ========  =========  =========  =========  ==========  ==========
   Corner    Hold step  Before     Gain       Cutoff      Late
   ========  =========  =========  =========  ==========  ==========
   typical   1.86 mV    3.50 mV    0.9871     290.34 kHz  0
   slow      1.49 mV    2.92 mV    0.9843     290.00 kHz  0
   fast      2.60 mV    4.27 mV    0.9906     289.94 kHz  0
   ========  =========  =========  =========  ==========  ==========

   The before column is the sign-off run of 2026-12-24 on the first circuit. Between the edges vout
   now stays within 0.40 mV (typical), 0.57 mV (slow) and 0.51 mV (fast) of the sample, and within
   0.30, 0.70 and 0.63 mV after phi1's fall. The figure is a spike 0.45 to 0.71 ns after phi2's
   fall in every corner, with one of up to 1.34, 1.24 and 2.06 mV at phi1's fall, where the first
   stage takes its charge faster than XM44 gives it back. What is left is timing inside the edges: S4
   and S7 turn off as p2b rises and XM43 turns on as p2 falls one inverter later, and S8's PMOS
   still turns off a little before p2dd falls. Each dummy needs a drive whose edge crosses its
   switch's edge at the same instant. The two hold-step rows stay unmet.

DC runs off the pole's path
   At slow and fast the dc bench's measurement refused the run at the 0 mV level approached from
   above: the pole fit left 0.71 and 0.85 mV against its 0.5 mV limit. In that run the transfer of
   the eighth period, with vout about 3 mV over its settled level, moved vout 1.5 mV where its
   neighbours moved 0.7 and 0.45 mV, and the output settled on with the pole from there. The samples
   after it fit the pole to 0.011 mV and settle 0.03 mV from the run approaching from below, so the
   jump is a transfer that lands off the path near the level's own output, not settling noise. The
   fit now starts at the first sample after which the pole fits to 0.1 mV, with at least four
   samples left. In the sign-off run of 2026-12-24 on the final sources the jump came one period
   later at slow, so five samples would not have been left. The bench then gives 0.78 mV at slow,
   0.90 mV at typical and 0.92 mV at fast. Which part of the transfer lands off the path is not
   known yet.

Late flag at the forced stop
   A fine crossing between phi2's fall and phi2d's fall still set the fine latch, so ``late`` read 0
   for a transfer that had not finished at phi2's fall. The fine latch's set is now gated by phi2.

Power-up
   The power-up bench ramps vdd and iref from zero over 1 us at slow, with the clocks running and
   no initial conditions. The operating point at zero supply needs ngspice's transient start, after
   gmin and source stepping fail. Nothing sticks, but vbn comes up slowly on its decoupling
   capacitor (XCVBN): 0.15 V when the ramp ends, 0.31 V 300 ns later, and its final 0.395 V about
   0.9 us after the ramp. Until then the comparator is slow, the first four transfers after vdd
   reaches 90% end late, and vout overshoots the input by up to 276 mV. From there vout falls with the filter's own pole and is
   within 20 mV of the input 17 cycles after vdd reaches 90% (within 10 mV after 20).

Transfer time
   The first two attempts below missed the transfer-time row and the third meets it. Each was judged
   first on the transfer bench at slow with two mismatch samples at -40 and 85 C:

   1. First cut (control 1.05 and 1.17 ns, replica 5.2 ns): 6 to 8 of 30 transfers unfinished at
      phi2's fall, figure 100 ns.
   2. Faster control (0.8 and 0.5 ns) and replica 4.1 ns: 46.1 to 46.6 ns, with one transfer at 85 C
      ending after phi2's fall.

   The phases at slow are about 6 ns to store the direction, 13 to 18 ns of coarse ramp, 3 ns of
   coarse decision and 22 ns of fine retrace at 0.23 mV/ns. The retrace scales with the coarse
   decision delay times I1/I2, so a faster comparator, or a larger fine current with the dead band
   it brings into the DC error, is the next step.

   The sign-off configuration runs ten samples at each temperature. In its CI run of 2026-12-24, on
   the circuit of attempt 2, 5 of 20 samples give 45.6 to 46.7 ns. In the other 15, 1 to 5 of 30
   transfers end after phi2 falls, all in cycles 26 to 30, where the step is largest: there the
   coarse phase ends 23 ns after phi2 rises and the fine retrace takes 25 ns.

   3. Threshold shifts (third attempt). The comparator's second input sits on vth, tied to inn by
      an rppd resistor of about 2.3 kOhm, and the sources sink a steered current from vth. The
      coarse branch (0.9 uA) moves the threshold about 2 mV ahead of the reference in the coarse
      direction, and the fine branch (0.1 uA) about 0.23 mV in the fine direction, so the coarse
      phase stops about t_e = V_e/R1 early and the fine phase has less to retrace. With the shifts
      the coarse-end overshoot at ff, 1.32 V is 0.88 ns at -40 C and 1.05 ns at 85 C (overshoot
      bench, nominal), against the 0.3 ns row. Raising the coarse branch to 1.2 and 1.4 uA left
      0.66 and 0.61 ns at -40 C and bought little time, so 0.9 uA is kept. On the nominal transfer
      bench at slow, 1.08 V, the worst transfer ends 31.0 ns (-40 C) and 32.6 ns (85 C) after phi2
      rises, against 46.8 and 47.2 ns before.

      With the sources, control and network of this version, the transfer bench at slow with two
      mismatch samples gives 29.1 and 33.1 ns at -40 C and 29.5 and 30.8 ns at 85 C (signoff sim of
      2026-12-24, schematic), every transfer finished. The worst cycle is the last (cycle 30) in
      each run. Its phases, from phi2's rise:

      ========== ========= ========== ========== ========= ==========
      Run        Direction Coarse end Fine phase S falling Overshoot
      ========== ========= ========== ========== ========= ==========
      -40 C, 1   4.8 ns    18.2 ns    14.9 ns    33.1 ns   1.89 ns
      85 C, 2    4.9 ns    19.5 ns    11.3 ns    30.8 ns   1.52 ns
      ========== ========= ========== ========== ========= ==========

      The margin is 6.9 ns, over the 4 ns asked of the schematic, so the coarse decision stays on the
      comparator's last stage and the direction delay is left as it is. The two samples at -40 C
      differ by 4.8 ns in their fine phase, so the spread over ten samples is left to the sign-off
      run and to ``make montecarlo``.

Crossings of the ranges
   The specification's ranges allow corners that the sign-off corners do not take: fast and hot at
   the low supply, and passives against transistors. ``make crossings`` runs the comparator, sources
   and overshoot benches once at each (signoff/crossings.toml); slow and cold (ss, 1.08 V, -40 C) is
   the slow corner of every sign-off run. The sources bench holds its row's 1.08 V and -40 C at
   every corner. Figures from the run of 2026-12-24, schematic:

   ============================= =========== ============ ========= ===========
   Crossing                      Comparator  Coarse-end   Source    Handover
                                 delay       overshoot    headroom  charge
   ============================= =========== ============ ========= ===========
   ff, 1.08 V, 85 C, bcs         2.39 ns     1.16 ns      0.945 V   0.28 fC
   ss, 1.08 V, -40 C, bcs        2.05 ns     1.41 ns      0.942 V   0.45 fC
   ff, 1.32 V, 85 C, wcs         2.40 ns     0.68 ns      0.945 V   0.28 fC
   ============================= =========== ============ ========= ===========

   Every block works at each crossing and every row that its bench carries is met, so no crossing
   needed a row of its own. The comparator's slowest decision at the fast crossings is the fine one
   downwards (2.39 and 2.40 ns, against 2.05 ns at slow with bcs passives). Its cause was not
   looked into, since the delay row holds at slow only.

Gain error
   The step bench reads a gain of 0.9826 at typical (1.2 V) on this circuit, 1.74% low. We split
   the error at typical with copies of the bench's deck, each changing one thing against the same
   run, and with vx saved at the end of every phi2:

   ===============================================  =======  ========
   Deck                                             Gain     Change
   ===============================================  =======  ========
   step bench as it stands                          0.98256
   step and reversal 20 periods later               0.99028  +0.77%
   ideal 99.96 fF capacitors for Cs1, Cs2 and Cf    0.98255  -0.001%
   ideal switches (2 kOhm), no dummies              0.97682  -0.57%
   threshold shifts off (sinks fed from vdd)        0.98493  +0.24%
   shifts off, step 20 periods later                0.98600  +0.35%
   ===============================================  =======  ========

   The charge equation with e taken as vx minus vdd at the end of phi2 fits every period of the
   late-step run to 0.045 mV rms, with coefficients 7.27 on e[n] and 5.20 on e[n-1] (C_T/Cs2 and
   (Cf + Cp)/Cs2 for Cp near 20 fF). The settled output therefore sits 2.07 e plus a constant
   away from the input. Two causes account for 1.70% of the 1.74%, and 0.04% is not explained:

   - The bench's start (0.77%). The deck presets vx to vdd, but vx settles 1.26 mV below vdd, so
     Cf starts with the wrong charge and vout is still 1.55 mV above its settled level when the
     step comes two periods later (0.49948 V against 0.49793 V).
   - The dead band (0.93%). In the settled state before the step every transfer runs coarse down
     and fine up, and vx ends 1.256 mV below vdd. After the rising step every transfer runs up,
     and vx ends 2.136 to 2.158 mV below vdd. The asymptote drops by 2.07 times the difference,
     1.86 mV. Of this, 0.91% is the change of direction and 0.02% the drift of e over the 164 mV
     of the rise, which bounds the share of the fine sources' output resistance.

   At S's fall vx has run about 0.7 mV past the moved threshold in both directions (the fine ramp
   of about 0.28 mV/ns over the comparator and control delay), while the fine shift moves the
   threshold only 0.22 mV each way. S's fall then lifts vx by 0.42 mV after a down transfer and
   0.49 mV after an up transfer. The dead band is thus about 2 (R2 td_f - V_f), 0.90 mV at typical.

   The other candidates are small:

   - Capacitors. cap_cmim is modelled as a linear capacitor behind 55 mOhm with no bottom-plate
     part (the kit leaves that to extraction), and the seven units are equal, so the ideal
     capacitors give the same gain. Junction capacitance on the top plates and on vx only adds to
     Cp, which scales e and leaves Cs1/Cs2 alone.
   - Switch charge. With ideal switches the dead band grows to 0.966 mV (0.07% more gain error)
     and the held-output step reads 0.37 mV. The other 0.50% of that run's change comes from the
     start, where vout falls 0.57 mV a period just before the step against 0.35 mV in the bench
     as it stands. This split comes from the run's samples, and no settled run was made for it.
   - Threshold shifts. Against the late-step run, turning the shifts off costs 0.43%, because the
     dead band grows to 1.343 mV (vx ends 1.092 mV above vdd in down transfers and 0.250 mV below
     in up transfers). On the bench as it stands the shifts cost 0.24% instead, because without
     them vout starts only 0.21 mV from its settled level.

   Neither cause is removed yet. The start can be taken out of the bench by presetting vx at its
   settled level or by stepping later, and the dead band by a fine shift closer to R2 td_f.

Comparator
----------

Leakage with the converter off
   Pulling the level converter's output low while its input gates sat at vdd opened a path through
   its mirror, and the off comparator drew 93 uA. A PMOS switch now cuts the mirror supply when off,
   with a pull-down on the output.

Slow stages
   Input pairs of 8 um loaded the previous stage with their Miller capacitance, and each stage
   reached only about 100 MHz. The pairs are now narrow (2 uA/um), with cross-coupled MOS capacitors
   cancelling most of the Miller capacitance.

Level converter against the inverter threshold
   A plain inverter after the five-transistor level converter switched far from the converter's
   balance level (0.43 V at slow, 0.87 V at fast). That cost about 1 ns at slow and left the output
   stuck at fast. A ratioed PMOS copy of the converter's mirror diode, with a vbn sink, now makes a
   threshold that tracks the balance level.

First stage in triode at fast
   With its gates at vdd the input pair had 0.27 V of gate drive at fast and 85 C, less than a
   0.37 V load drop. The load drop is now 0.18 V with 3.5 um input devices at 4 uA/um.

Mirror length in the converter
   The converter's mirror at l = 0.2 um gave 3.03 ns at slow and 85 C. At 0.13 um it gives 2.78 ns.

False crossing at enable
   The first stage's turn-on charge pulls inp down about 3 mV through the bench's 1 kOhm, which the
   measurement took for the crossing. The comparator script looks for the crossing from 3 ns after
   enable only, and requires it 5 to 8 ns after enable.

Internal delay targets missed
   The filter's budget asks for about 1.0 ns on the coarse ramp and 1.6 ns on the fine ramp. Three
   resistively loaded stages reach 1.7 to 2.1 ns and 2.1 to 2.8 ns at slow. A stage's gain is capped
   near 5 by the output resistance of the short input devices, the Miller capacitance sets the stage
   bandwidth near 300 MHz, and the converter needs about 1.2 ns on a fine ramp. Doubling the current
   of the later stages bought only 0.3 ns. The 3 ns limit is met, and the longer retrace is carried
   by the transfer-time margin.

Stage-node wiring of the drawn comparator
   The first drawn comparator was a strip 167 um long, with each later stage's load resistors laid
   straight (47.81 um) on two lines above the stages. Every stage output ran from its resistor head
   across a whole stage pitch of 37 um to the next stage's gates, at 0.5 um pitch beside the supply
   and beside its own complement. With the extracted comparator (signoff sim, Magic capacitance
   only) the delay at slow was 3.17 ns against the specification's 3 ns, where the schematic gave
   2.13 ns.

   The later stages are now columns. R2A, R2B, R3A and R3B are bent five times (l = 7.36 um a
   segment, so the model's effective length is 47.795 um against 47.81 um) and stand upright, each
   pair side by side over its own stage with the output heads inside. The stage devices sit at the
   left of their column, next to the previous stage's heads, and the level converter's PMOS row
   moves over the converter with its own channel. The converter's tail switch XSC sits beside the
   output drivers, so z no longer runs to the end of the strip. The middle channel keeps every n
   output at least one slot from its p complement and from the gate input of the opposite swing,
   with the supply tracks between, and the stripes of neighbouring devices in a stage face stripes
   of the same net. The threshold resistor moves to a third line over the first stage. The comparator is now
   72.9 x 34.5 um.

   Wiring capacitance in fF, the sum of every capacitor on the net in the extracted netlist:

   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   Layout   a1n    a1p    a2n    a2p    a3n    a3p    ld     yp     z      enb
   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   strip    10.9   9.8    13.6   13.6   12.7   10.1   12.9   9.4    7.9    19.2
   columns  8.3    8.2    6.3    5.6    6.7    5.1    4.9    4.6    6.8    9.1
   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

   At slow, 2 fF more on z adds 44 ps and 2 fF more on a2n adds 18 ps. z is pulled down only by
   the 12 uA sink of XTC, so its wire costs the most delay for each fF.

   Comparator bench, extracted comparator, delay_ns (the worst of the four ramps) in ns:

   ========  ======  =======  ======
   Layout    slow    typical  fast
   ========  ======  =======  ======
   strip     3.17    2.97     3.04
   columns   2.67    2.53     2.62
   ========  ======  =======  ======

   The first stage keeps its straight, cross-coupled halves, so a1n and a1p still run about 18 um
   from the heads to the second stage.

   The overshoot bench at slow stops in both layouts at the transfer from 250 ns, where s falls
   1.1 ns after phi2 (48.3 ns after phi2's rise), so the coarse_overshoot row has no figure from the
   extracted core yet. The other transfers end 2.8 to 4.0 ns earlier with the columns.

Sources
-------

Self-cascode mirror
   A self-cascode (gates tied) left the lower device at 12 to 25 mV, because the short top device has
   the higher threshold here. The ratio drifted 9 to 20% across vout. The cascodes now have their own
   bias.

Bias loop with a zero-current state
   Biasing vcasn from a PMOS copy that a cascoded NMOS leg fed could rest at zero current. The vcasp
   diode is now fed by an uncascoded leg.

Charge injection of the steering switches
   The first cut put 0.31 to 0.36 fC into vout at fine turn-off and up to 1.5 fC at the handover.
   Dummy switches on vout and break-before-make drive bring these to 0.02 to 0.03 fC and 0.38 to
   0.51 fC. A fine NMOS cascode of 0.25 um broke the headroom (0.66 V), and a longer NMOS dump switch
   made the charge worse, so both were reverted.

   With the internal wire estimates of the sources removed, the handover reads 0.27, 0.26 and
   0.42 fC at typical, slow and fast (1.08 V, -40 C). Put back, the 40 estimates of 1 fF give
   0.51 fC at fast again, so the drop comes from the load and not from the circuit. At ff, 1.32 V
   and 85 C the handover is 0.62 fC. There the coarse-down handover is positive at every level
   (0.62 to 0.15 fC) and the coarse-up one negative (-0.06 to -0.51 fC), so both dummies
   over-compensate there. Narrower dummies shift each set by a constant (DUMD1 0.45 to 0.4 um moves the
   down set by -0.09 fC, DUMU1 0.6 to 0.5 um the up set by +0.14 fC), which leaves the spread of
   about 0.45 fC over vout. With DUMD1 at 0.3 um and DUMU1 at 0.45 um the sources bench reads
   0.28 fC at fast, 1.08 V, -40 C and 0.34 fC at ff, 1.32 V, 85 C, and these sizes are adopted.

Ratio drift at fast and 85 C
   At ff, 1.32 V and 85 C the ratios come out 6 to 9% high (up coarse 8.8%, up fine 8.7%, down
   coarse 7.3%, down fine 5.9%). The reference's own gate voltage is the cause. There the
   diode-connected MREF needs only 0.13 V of gate, so the iref node sits 17 mV above ref_m and
   CREF runs in triode. MREF is left with 112 mV of drain, while every copy's mirror device sits at
   the 178 mV that its saturated cascode sets, and the copies gain from DIBL and from the weak
   inversion drain term. The vcasn diode was sized to put the drains near 60 mV at -40 C, and here
   they sit at 178 mV while the mirror's gate voltage has fallen. This is inside the 10% window but with little
   margin, and is not fixed yet.

Threshold-shift sinks
   The four sinks on vth are switched between vth and vdd. A first version mixed PMOS and NMOS
   switches, and the cascode node swung at every switch, which put 2.5 fC on vth and stopped down
   transfers early. Both sides are now NMOS. With no E high, SD1 and SD2 sink 1 uA from vth. The sources bench reads vth
   2.09, 2.29 and 1.89 mV below vdd at typical, slow and fast (1.08 V, -40 C), and 2.08 mV at ff,
   1.32 V and 85 C. The coarse shifts are +/-1.87, 2.05 and 1.70 mV and the fine shifts +/-0.21,
   0.24 and 0.19 mV.

Drawn core
----------

Floorplan
   layout/core.py places the three leaves and wires them with Metal4 verticals and Metal5 tracks.
   The first floorplan put the comparator strip (167 um long) over the channel with its outputs at
   the right end, the sources under its left half and the control under its right end. Every
   steering net then ran about 110 um from the control to the sources' steering inputs, and the
   core bench (signoff sim of signoff/cbsc_core.toml, extracted core) read 40.0 ns at typical,
   48.0 ns at slow (not finished at phi2's fall), 48.1 ns at slow and 85 C and 36.0 ns at fast,
   against 31.5 ns at slow on the schematic. The steering nets carried 49 to 61 fF of wire and outp
   and outn 33 to 34 fF. The comparator bench on the extracted comparator read 3.17 ns at slow, and
   the step bench at typical a gain of 0.9744 against 0.9825 on the schematic.

   Copies of the extracted netlist with the wiring capacitors of one block taken out gave, at slow,
   S falling this long after phi2 rises (down and up transfer):

   ============================== =================
   Wiring left out                S falls (ns)
   ============================== =================
   none                           48.0, 47.5
   comparator                     39.6, 36.6
   control                        44.0, 41.0
   nets between the leaves        44.1, 40.7
   sources                        47.1, 46.9
   all                            29.5, 28.0
   ============================== =================

   The control now sits between the sources' steering inputs and the comparator, which is mirrored
   so that its outputs lie over the control and its input at the far edge, away from them. The
   steering nets run on a short channel of their own just over the control, and the other nets on
   the main channel between the sources and the comparator. The steering nets came down to 21 to
   29 fF. The control and the comparator were then made faster (Drawn control too slow on its
   wiring; Stage-node wiring of the drawn comparator).

Threshold shifts for the extracted delays
   With the faster leaves the core bench read 34.2 ns at typical, 41.7 ns at slow, 42.5 ns at slow
   and 85 C and 31.0 ns at fast, still over 40 ns at slow. The extraction lengthens the coarse and
   fine decisions at every corner, ff included, so the threshold shifts can grow with them: the
   shifts are set from the coarse decision at ff. Both shifts are the sink currents times the
   threshold resistor XRSH, so the resistor scales them together. A longer resistor did not fit the
   comparator's resistor line, so XRSH is now 0.6 um wide instead of 1 um at the same 7.5 um
   length, 1.67 times the resistance. Tried on copies of the extracted netlist at 1, 1.33, 1.67 and
   2 times the resistance, the worst core transfer at slow was 46.2, 42.7, 39.1 and 35.2 ns with the
   earlier comparator, and every fast transfer still ran a fine phase.

   With the narrower resistor, the core bench reads 27.0 ns at typical, 34.0 ns at slow, 34.9 ns
   at slow and 85 C and 25.0 ns at fast (signoff sim, extracted core, 2026-12-24 night). The
   overshoot bench on the extracted core reads a coarse-end overshoot of 0.72 ns at fast, 0.64 to
   0.73 ns with the two mismatch samples at -40 and 85 C, and 0.60 to 1.02 ns at typical and slow,
   against the 0.3 ns that the fine phase needs.

Cost of the extracted core
   The step bench at typical on the first extracted core took 14.7 CPU-minutes for 38 periods,
   about 23 CPU-seconds a period against about 14 on the schematic. The x2 control cells add 44
   MOS to the extracted netlist, since the extraction keeps each finger apart.

Whole run on the extracted core
   One whole sign-off run was made with every filter bench on the extracted core (.ci/run in a
   fresh clone of that version, 2026-12-24 night, before the third held-output attempt, on a
   machine shared with other runs). It read:

   ============================== =====================================================
   Row                            Extracted core
   ============================== =====================================================
   gain                           0.9770 at typical, 0.9737 at slow, 0.9792 at fast
   cutoff                         290.0 to 290.3 kHz
   transfer_time, slow            27.3 to 30.8 ns at -40 C, 29.9 to 37.0 ns at 85 C (*)
   comparator_delay, slow         2.65 ns
   noise                          449 uV rms
   step_late                      0 at every corner
   hold_step                      3.12 mV at typical, 2.49 mV at slow, 4.42 mV at fast
   ============================== =====================================================

   The dc bench did not finish: its three ngspice runs ended about 90 minutes after they started,
   the bench's limit, with six or seven of the ten runs written at each corner. (*) Seven of the
   ten samples gave a figure at each temperature; the others stopped without one under the
   machine's load, and the run was ended before its report to free the machine. A
   transfer run of 32 periods took 17 to 20 minutes, against about 12 on the schematic, so the filter benches on the extracted core cost about twice the CPU of
   the schematic and a whole run would pass CI's 120 minutes. The sign-off configuration therefore
   keeps the filter benches on the schematic core, while the core's own configuration runs on the
   extracted layout. With the dc bench's runs side by side (Cost of a run) the dc bench was run
   again on the extracted core, and there it gives no figure at slow and fast (next note). The gain at slow is 0.0037 above its limit on the extracted core, against
   0.0120 on the schematic, so the extracted core takes about 0.8% of gain, most of it through the
   longer fine decision.

Extracted core off the pole's path at vcm
   The dc bench on the extracted core (signoff sim, 2026-12-25, this version) reads 1.25 mV at
   typical, against 0.72 mV on the schematic, and gives no figure at slow and fast. There the run
   that approaches the level at vcm from above leaves the pole's path in the cycle after vout
   crosses vcm. The outputs held at the end of each phi2, in mV from vcm, are:

   ====== ============================================================================
   Corner Run 5 (level 0, start 20 mV above)
   ====== ============================================================================
   slow   14.12, 10.75, 7.95, 5.63, 3.69, 2.09, 0.75, -0.36, -2.57, -2.21, -2.82, -3.41
   fast   14.14, 11.18, 8.71, 6.67, 4.99, 3.58, 2.41, 1.43, 0.62, -1.63, -1.02, -1.23
   ====== ============================================================================

   One transfer goes about 2 mV further than the pole's path and the next one comes partly back, so the
   fit leaves 1.03 mV at slow and 1.21 mV at fast, and dcfit refuses the run, as it must. No cycle is late. The runs at
   the other four levels, and this level from below, follow the pole.

   The run at slow was repeated with the loop's nets saved (scratch copy of the dc deck, same
   netlist). Times are in ns after phi2 rises:

   ===== ================ =========== ========= ========= =======
   Cycle vout at the end  Coarse      Fine      S falls   Path
   ===== ================ =========== ========= ========= =======
   7     -0.36 mV         down at 6.1 up at 9.0 20.7      normal
   8     -2.57 mV         none        down at 5.7 12.5    fine only
   9     -2.21 mV         up at 5.3   down at 6.5 7.0     reversed
   10    -2.82 mV         down at 5.5 up at 8.6 20.1      normal
   11    -3.41 mV         up at 5.3   down at 5.9 7.3     reversed
   ===== ================ =========== ========= ========= =======

   In cycle 8 the comparator has already passed the coarse threshold, moved by V_e, when the
   direction is stored, so there is no coarse phase, and the fine phase runs in the direction of
   travel instead of back. The transfer then ends past the reference, and the next cycles
   reverse. Whether the fine shift then points the wrong way was not looked into. So the
   threshold shifts make a dead band once the transfer needed is smaller than V_e, and on the
   extracted core, with its longer fine decision, the overshoot of a fine-only transfer is large
   enough to leave the pole's path by about 2 mV. Why only this level shows it within the run's 12
   periods is not known yet, and no fix was tried. The filter benches therefore stay on the
   schematic core (filter_extracted on the pending list).

   The power-up bench ran beside it on the extracted core. At fast vout settled in 18 cycles; at
   slow ngspice had not finished after 30 minutes on the loaded machine, so the extracted core has
   no power-up figure at the row's corner.

Monte Carlo record
------------------

Transfer time over 100 samples
   ``make montecarlo`` ran the transfer bench over 50 fixed-seed samples at slow, 1.08 V, at -40
   and 85 C, on the schematic core, on 2026-12-25 (six runs at a time, 2.3 hours of wall time on a
   machine shared with other runs). The transfer bench and the circuit were those of this version;
   the record is doc/montecarlo.txt.

   ============ ======= ================================ =========================
   Temperature  Met     Finished transfers (ns)          Miss
   ============ ======= ================================ =========================
   -40 C        50/50   19.69 to 27.17, mean 22.08       none
   85 C         49/50   21.21 to 25.18, mean 22.86       sample 17, cycle 9
   ============ ======= ================================ =========================

   The miss is the fine-only transfer of the dc bench on the extracted core (Extracted core off
   the pole's path at vcm). In cycle 9 of sample 17 the vx step at phi2's start is 0.23 mV, under
   the coarse shift, so no coarse phase runs and the fine phase runs down from 5.1 to 11.8 ns.
   The next two cycles run up. The transfer ends before phi2 falls and no cycle is late, but it does
   not retrace a coarse overshoot, so the transfer bench counts it as unfinished (100 ns), as it
   counts any transfer that does not end on a fine retrace.

   The make target now writes the record even though signoff sim exits 1 on a missed sample. The
   record is refused unless every one of the 50 samples at each temperature gave a value.

Test-mode logic
---------------

Clock waveform lost in the flow
   The stock flow's global-route step writes its own SDC and re-creates the clock there without
   its waveform, so from then on phi1 reads as a 50% clock. flow/constraint.sdc therefore gives
   phi1 a plain 100 ns period and writes every constraint against phi1's fall, the edge that every
   flop takes.

Failed flow steps that pass
   The stock flow's make targets pipe OpenROAD through tee, so a script that stops with an error
   does not fail make. flow/run.py requires every slack line and the routing violation count, and
   fails when one is missing.

Routing tracks
   On the platform's own tracks the flow took 2 min 42 s and 232 CPU-seconds. With the tracks on
   the cells' grid (0.48 um in x, 0.42 um in y) global routing fell from 42 to 8 s and detailed
   routing from 41 to 16 s, and the whole flow took 2 min 2 s and 134 CPU-seconds on two threads.
