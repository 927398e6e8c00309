Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
A second review of the plan followed, also by reading alone. Each finding below names the run that
covers it and that run's figure, from the schematic, in the sign-off run of ``make test`` in a
fresh clone on 2026-12-24: at the typical corner where the run has one, else at the corner named.
A single run is ``signoff sim signoff/cbsc_lpf.toml BENCH`` at the corner given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering run, first figure
   * - vout floats at the start of phi2, so vx steps by about -0.255 x + 0.116 y and the sources
       deliver up to 20 fC a cycle. The budget had been closed on a held output.
     - high
     - Timing budget closed on 20 fC. The model is to use the floating-output equations.
     - transfer at slow with mismatch (worst_ns 45.6 to 100 ns, not met); dc (error_mv 1.66 mV);
       model agreement not built yet
   * - The direction was latched 1 to 2 ns after phi2 rose, before vx settled, and a crossing latch
       could fire on the settling edge.
     - high
     - S2 and S8 matched (8 kOhm at slow). The direction latch waits for a replica RC (5.2 ns at
       slow) and for complementary comparator outputs. The crossing latches need the stored
       direction.
     - step, late cycles through the reversal (late_cycles 0); transfer at slow with mismatch, vx
       drift (vx_drift_mv 0.36 to 0.48 mV)
   * - Spending the 3 ns comparator limit on both decisions makes the retrace too long and the dead
       band too wide.
     - high
     - Internal targets of 1.2 ns (coarse) and 1.9 ns (fine). The comparator reaches 1.9 to 2.1 ns
       and 2.5 ns at slow, so the targets are missed (see the design notes), and the margin is
       taken from the transfer-time budget.
     - comparator at slow (delay_ns 2.49 ns; coarse 1.91 and 2.12 ns, fine 2.47 and 2.49 ns); dc
       (error_mv 1.66 mV); transfer
   * - A series transmission gate in the current path is nearly off at slow and dumps the cascode
       node's charge onto vout.
     - high
     - No switch in the current path. Each source is steered between vout and a dump node on vcm,
       with dummies and break-before-make drive. S steers every path off vout at once, and the E
       signals fall after it.
     - sources at 1.08 V and -40 C (headroom_v 0.945 V, handover_fc 0.38 fC, fineoff_diff_fc
       0.022 fC)
   * - Gating the comparator by its tail gates kicks the vbn line.
     - high
     - Series switches with the tail gates left on vbn, vbn on its own branch with 1.5 pF.
     - comparator at slow with enables toggling at 10 MHz (delay_ns 2.49 ns, settle_error_pct
       3.0%)
   * - ``late`` taken from S races the forced stop, and a coarse phase still running at phi2's fall
       was not counted.
     - medium
     - ``late`` is the complement of the fine latch, which holds from phi2's fall to the next phi2.
       The forced stop uses phi2d.
     - step (late_cycles 0); the test-mode bench is not built yet
   * - The benches as first planned missed 30 minutes of CI.
     - medium
     - Benches sized in cycles. CPU per cycle is recorded from the first typical run.
     - whole CI runs of 2026-12-24: 44 to 50 minutes wall and 238 to 269 CPU-minutes on 8 cores;
       of 2026-12-25 morning, with the core drawn and the test-mode logic: 44 minutes and 296
       CPU-minutes,
       over the specification's 30-minute aim (on the pending list as ci_time)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering run, first figure
   * - The fine latch can end a transfer on a stale comparator state, and a transfer bench that times
       S alone reads that as fast.
     - high
     - The coarse latch sets only when both comparator outputs show the crossing, so the fine
       latch's condition needs a second crossing. The transfer measurement counts a transfer as
       unfinished unless a fine phase ran and moved vx back by at least the coarse slope times
       0.3 ns.
     - transfer at slow with mismatch (worst_ns 45.6 to 100 ns, unfinished 0 to 5 of 30)
   * - Approaching a level from one side only can miss the dead band.
     - high
     - Each DC run starts 20 mV below or above the ideal output and runs 12 periods, fitted with
       the known pole. The measurement refuses a level that was not approached from both sides by
       at least 10 mV.
     - dc (error_mv 1.66 mV)
   * - Miscount and model time-constant errors have only a maximum, so a large negative error
       passes.
     - medium
     - miscount_nominal, miscount_short and tau_error_pct are printed signed and bounded on both
       sides, with script tests on errors of both signs.
     - not built yet: on the pending list with the test-mode and model benches

Third review
------------

The third review read the revised plan with the first circuit's figures. Its figures below come
from single ``signoff sim`` runs of 2026-12-24 on this version, from the schematic, unless a later
sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering run, first figure
   * - A threshold shift made as a current into a first-stage load is I/gm1, and gm1 falls from
       -40 to 85 C, so a shift sized at slow makes the coarse phase undershoot at fast and 85 C.
       The transfer bench counts such a transfer as finished, since the fine ramp alone moves vx
       far enough.
     - high
     - Shifts made as a steered current times an rppd resistor at the comparator's vth input, so
       they do not depend on gm1. A row of our own prints the coarse-end overshoot.
     - overshoot, rows coarse_overshoot (every corner) and coarse_overshoot_mismatch (slow and
       fast at -40 and 85 C, two samples), sign-off run of 2026-12-24 night: 0.35 ns at slow, 0.35
       ns in the worse sample, against 0.3 ns; on the extracted core (single run) 0.64 to 0.73 ns
       at fast. The shifts were enlarged for the extracted delays (design notes)
   * - The timing table closed with 2.2 ns of margin and a fine-phase error of about 0.7 mV.
     - high
     - A second shift against the fine ramp (0.1 uA, about 0.2 mV) stops the fine phase early.
     - transfer at slow with ten mismatch samples each (sign-off run of 2026-12-25 morning): 20.4
       to 23.7 ns at -40 C, 21.3 to 24.2 ns at 85 C, every transfer finished; on the extracted core
       27.3 to 30.8 ns and 29.9 to 37.0 ns (seven samples at each temperature, run of 2026-12-24
       night). The Monte Carlo record (50 samples at each temperature, schematic) meets 99 of 100;
       the miss, and the dc bench on the extracted core at slow and fast, are a fine-only transfer
       when the vx step lies inside the coarse shift, a dead band of the shifts that is not fixed
       yet (design notes, Extracted core off the pole's path at vcm)
   * - vout steps by +6 to +16 mV at phi2's fall and keeps the step into the next phi2, so falling
       transfers take longer, and the transfer bench ran only the rising crossing.
     - high
     - S8 at 0.25 um with dummies on vout and vx, sized and timed from the charge that each switch
       puts on vx and vout at each edge, and an overlap dummy on vx against the comparator's
       enable (three attempts, design notes). The 0.5 pF load stays a permanent capacitor. Both
       crossings were run once and CI keeps the worse.
     - step, row hold_step, and dc, row hold_step_dc: spikes of 1.5 to 2.6 mV remain inside the
       hold window, not met, on the pending list with three attempts; transfer at the falling
       crossing (scratch runs, nominal): 31.1 and 31.5 ns against 31.0 and 32.6 ns rising
   * - Leaves drawn apart leave the nets between them unwired, and the core never gets DRC or LVS.
       A side-by-side input pair passes LVS, so it cannot be the layout fault.
     - medium
     - The core drawn as one cell (layout/core.py) with its own analog configuration
       (signoff/cbsc_core.toml); the layout fault a via left out of vx's stack; the centroid and
       the kit's rules that its deck misses checked by the project's rule script in make test.
     - signoff/cbsc_core.toml: zero DRC errors, LVS match, core_transfer 24.9 to 34.9 ns over four
       corners on the extracted core, fault caught; the rule script: 0 LU.b, 0 wide-metal and 0
       centroid violations. The filter benches stay on the schematic core (next row)
   * - Filter transients of a whole run come to about 147 CPU-minutes before layout and faults,
       and a dc corner takes 30 minutes.
     - medium
     - Cause of the timestep failures first; dc runs fitted with the known pole over 12 periods;
       the control from standard cells.
     - the timestep failures come from a NaN in one Newton iterate, which ngspice keeps (design
       notes, Timestep failures at vcm), so the 0.1 ns limit stays; the control takes 17% less CPU
       a cycle; the transfer bench at reltol 1e-3 takes half the CPU; the dc bench runs its ten
       runs side by side (design notes, Cost of a run). On the extracted core the dc bench gives
       no figure at slow and fast (design notes, Extracted core off the pole's path at vcm), so
       the filter benches stay on the schematic core; on the pending list as ci_time and
       filter_extracted
