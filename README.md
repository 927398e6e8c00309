# CBSC lowpass filter on IHP SG13G2

This is a first-order sampled-data lowpass filter for the receive-power monitor channel, built as
a comparator-based switched-capacitor (CBSC) integrator on IHP SG13G2 at transistor level. It is
clocked at 10 MHz, has a 290 kHz cutoff and unity DC gain (Cs1 = Cs2 = 0.1 pF, Cf = 0.5 pF), runs
from 1.08 to 1.32 V over -40 to 85 C, and takes +/-200 mV about a 0.6 V common-mode reference.

A threshold-detection comparator stands where an opamp would be. In phi2 it watches the virtual
ground vx while current sources ramp the output, coarse first and then fine in the opposite
direction, until vx is back at its reference. The bidirectional transfer follows "Comparison of
OpAmp Based and Comparator Based Switched Capacitor Filter" (Sahoo and Amrutur, section 2.2). The
virtual ground sits at vdd, so every switch on vx is a PMOS rail switch, as the opamp input sits at
a rail in "A 1-V 1.8-MHz CMOS Switched-Opamp SC Filter with Rail-to-Rail Output Swing" (Baschirotto
and Castello, section II).

```
            +------------------- cbsc_network ------------------+
   vin  --->| S1..S8, Cs1, Cs2, Cf, phase buffers (phi1d, phi2d)|---> vout ---> 0.5 pF
   vcm  --->|                                                   |      ^
 phi1,2 --->|                       vx                          |      |
            +------------------------+--------------------------+      |
                                     |                                 |
            +------------------------|------- cbsc_core ---------------|--+
            |  +------------+  outp  +-----------+  E1u E2u  +---------+-+ |
            |  | comparator |------->|  control  |---------->|  sources  | |
            |  |  inn = vdd |  outn  |  (async)  |  E1d E2d S| steer to  | |
            |  +-----^------+<-------+-----------+---------->| vout/dump | |
            |        | vbn en1 en23       | late             +-----^-----+ |
            +--------+--------------------|--------------------+---+-------+
                                          v late
```

## Results

The core (comparator, control and sources) is drawn as one cell and has a configuration of its
own, signoff/cbsc_core.toml, whose figures come from the Magic-extracted layout. The filter's
figures come from the schematic core with estimated wire loads. On the extracted core the dc bench
gives no figure at slow and fast, where one run leaves the pole's path as vout crosses vcm (design
notes, Extracted core off the pole's path at vcm). All figures below are from the sign-off run of `make test` in a fresh clone
on the morning of 2026-12-25, on this version, except where a row names another run.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| gain_typical | 0.97 to 1.03 | 0.985 | typical | step |
| gain | 0.97 to 1.03 | 0.982 to 0.989 | typical, slow, fast | step |
| cutoff | 261 to 319 kHz | 290.0 to 290.5 kHz | typical, slow, fast | step |
| dc_error | 2 mV or less | 0.72 mV at typical, 0.63 mV at slow, 0.94 mV at fast | typical, slow, fast | dc |
| transfer_time | 40 ns or less | 20.4 to 23.7 ns at -40 C, 21.3 to 24.2 ns at 85 C | slow, 1.08 V, ten mismatch samples each | transfer |
| transfer_time, Monte Carlo (`make montecarlo`, 2026-12-25) | 40 ns or less | 50 of 50 samples met at -40 C (worst 27.2 ns), 49 of 50 at 85 C (one fine-only transfer, counted unfinished) | slow, 1.08 V, 50 mismatch samples each | transfer |
| noise | 700 uV rms or less | 472 uV rms (estimate from .noise) | typical, 85 C | noise |
| supply_current | 100 uA or less | 70.1 uA on the schematic core, averaged from 100 to 1500 ns of the test sine (150 mV, 100 kHz, rising through vcm at 1.35 us). The comparator's second and third stages stay enabled until the fine phase ends, so the current grows with the transfer time. It is higher on the extracted core, with inputs near +/-200 mV and on large steps. | typical | supply |
| comparator_delay | 3 ns or less | 2.13 ns | slow | comparator |
| source_headroom | 0.8 V or more | 0.928 to 0.948 V | 1.08 V, -40 C, each process | sources |
| coarse_overshoot (own) | 0.3 ns or more | 0.35 to 0.47 ns | typical, slow, fast | overshoot |
| coarse_overshoot_mismatch (own) | 0.3 ns or more | 0.35 to 0.51 ns | slow and fast, -40 and 85 C, two samples each | overshoot |
| step_late (own) | no late cycle | 0 on 200 mV steps (vcm - 100 mV to vcm + 100 mV and back) | typical, slow, fast | step |
| hold_step (own) | 1 mV or less | 1.49 to 2.61 mV, not met | typical, slow, fast | step |
| hold_step_dc (own) | 1 mV or less | 1.82 to 2.64 mV, not met | typical, slow, fast | dc |
| powerup (own) | 20 cycles or less | 15 cycles | slow | powerup |
| thd, model_agreement | model | not built | | |
| logic_reset | no unknown output | 0 | none (Icarus) | logic |
| flow_setup, flow_hold | 0 ns or more | 39.04 ns, 0.120 ns | the flow's slow and fast corners, 5% derate | flow |
| flow_violations | none | 0 | | flow |
| logic_bench (cocotb bench around the model) | | not built | | |
| testmode_nominal, testmode_short, testmode_fails | | not built (d_cosim bench) | | |
| gain_1v0, cutoff_1v0 (stretch) | as above | 0.982, 290.1 kHz | typical at 1.0 V | step |

The drawn core, in its own configuration (extracted layout, same run):

| Check or row | Limit | Figure |
|---|---|---|
| DRC (kit's KLayout deck) | no error | 0 |
| LVS (Magic and netgen) | match | match |
| core_transfer (own): phi2's rise to S falling, 30 mV step either way into lumped network capacitors | 40 ns or less | 27.0 ns at typical, 34.0 ns at slow, 34.9 ns at slow and 85 C, 24.9 ns at fast |
| layout fault (vx via left out) | caught by LVS | caught |
| LU.b, wide-metal spacing, input-pair centroid (`make rules`, own script) | none | 0, 0, 0 |

One whole run with the filter benches on the extracted core, a fresh-clone run of 2026-12-24
night on the version before the third held-output attempt, gave a comparator delay of 2.65 ns at
slow, transfer times of 27.3 to 30.8 ns at -40 C and 29.9 to 37.0 ns at 85 C at slow (seven
samples each) and a gain of 0.974 to 0.979. It was ended before its report, since its dc bench
ran past its limit; the design notes list its figures (Whole run on the extracted core). With
the dc runs side by side, the dc bench on the extracted core reads 1.25 mV at typical and gives no
figure at slow and fast, where a fine-only transfer leaves the pole's path as vout crosses vcm
(signoff sim of 2026-12-25, design notes, Extracted core off the pole's path at vcm).

The gain comes from the step bench, whose start is not yet settled. The dc bench's best-fit gain
over five levels is 0.994 to 0.995 in the same run, and the design notes split the error (Gain
error).

Rows not met and parts not built stand in signoff/pending with their reasons.

![Layout of cbsc_core](doc/core_layout.png)

The core's layout (149.9 x 131.2 um): the comparator at the top, mirrored so that its outputs lie
over the control at the lower left, the sources at the right with the MIM that decouples vbn, and
the supply rails on the main channel between the sources and the comparator. The picture is written by
`make plot` from build/gds/cbsc_core.gds.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply |
| vin | input | signal, 0.6 V +/- 200 mV |
| vcm | input | 0.6 V common-mode reference, also the sources' dump node |
| iref | input | 2 uA bias current, sunk by the IP |
| phi1, phi2 | input | 10 MHz non-overlapping clocks, 47 ns wide with 3 ns gaps |
| vout | output | held output; sample it at the end of phi2, since spikes of up to 2.6 mV follow phi2's fall and phi1's fall |
| late | output | high when the last transfer had not finished at phi2's fall, valid while phi2 is low. A full-scale input step (400 mV) leaves late cycles at nominal phi2 in a healthy part, because the first transfers after it move the output too far for the coarse and fine ramps to finish within phi2. Scratch runs of 2026-12-24 on the schematic core, before the threshold shifts, gave 1 to 9 in a row (design notes, Held-output step at phi2's fall). |

A deck that instantiates the IP (here as xip, with its output on net out and vdd and vcm as
parameters) needs an initial state for the virtual ground and the output, and phi1 must be high at
t = 0 so that it clears the control's latches. Every bench here also gives the fine latch, the one
latch that phi1 does not clear, a state for the operating point:

    .ic v(xip.vx)={vdd} v(out)={vcm}
    .nodeset v(xip.xcore.xcontrol.ff)=0 v(xip.xcore.xcontrol.ffb)={vdd}

With the extracted core the latch's nets are xip.xcore.xcontrol_ff and xip.xcore.xcontrol_ffb.
Without these lines, or with them and phi1 low at t = 0, ngspice finds no operating point at slow.

The IP itself powers up from zero supply with no initial state (power-up bench); the lines are
needed only for a simulation that starts at full supply.

## Test mode

cbsc_testmode (rtl/cbsc_testmode.sv) screens parts at 1.08 V. It is clocked at phi1's fall, when
`late` is stable, and synchronises test_en and the release of rst_n to that edge. While test_en is
high it counts the late cycles in each 64-cycle window and then shifts a frame out on scan_out, a
start bit of 1 and the 7-bit count with the MSB first, while the next window counts. When test_en
falls the frame in flight finishes and the partial window is dropped.

A screen must use input steps of 200 mV or less, the step bench's size, which left no late cycle.
The late port above gives the reason.

| Port | Direction | Function |
|---|---|---|
| phi1 | input | the filter's phi1; every flop takes its fall |
| rst_n | input | reset, asserted low at once and released on phi1's fall |
| test_en | input | counting on while high |
| late | input | the filter's late output |
| scan_out | output | frames of eight bits, 0 between frames |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves: cbsc_network, cbsc_comparator, cbsc_control, cbsc_sources, and the control's own gates cbsc_replica and cbsc_finegate |
| netlist/ | hand SPICE levels: cbsc_core.spice (comparator, control, sources) and cbsc_lpf.spice (the IP, which takes the core from cbsc_core.spice or from the extracted layout) |
| bench/ | ngspice decks, one for each row of the specification that is built, and dc.py, which runs the dc deck's ten runs side by side |
| measure/ | Python measurements run after the decks, with their tests in tests/ |
| signoff/ | the sign-off configurations (cbsc_lpf.toml for the filter, cbsc_core.toml for the drawn core), the locked limits and the pending list |
| layout/ | KLayout scripts of the drawn leaves (comparator, sources, control) and of the core that places and wires them (core.py), the picture script and the project's own rule script |
| rtl/ | cbsc_testmode.sv, the test-mode logic that counts late cycles and shifts the count out on scan_out |
| tb/ | the test-mode logic's reset test in Icarus |
| flow/ | the script and settings that run the kit's stock OpenROAD flow on the test-mode logic |
| doc/ | design review, design notes and the Monte Carlo record |

The control is drawn with the kit's standard-cell symbols (sg13g2_stdcells) for every gate with no
special job. Their transistor netlists come from the kit's sg13g2_stdcell SPICE library, which the
sign-off configuration includes in every simulation.

## Running it

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), GNU
make, Python 3 with venv, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (for the test-mode logic), and the sign-off tool `signoff`. Python packages (numpy, scipy, pytest, klayout) are
installed into build/venv from PyPI by the make targets that need them.

Step response at the typical corner, which prints the gain and the cutoff:

    make step

All tests: the measurement scripts' tests, the layout rule script, the drawn core's sign-off run
and then the filter's:

    make test

Outside CI, `make crossings` runs the block benches at the crossings of the ranges, and `make
montecarlo` runs the transfer bench over 50 mismatch samples and writes its yield record to
doc/montecarlo.txt. `make reset` runs the test-mode logic's reset test in Icarus, and `make flow`
the kit's stock OpenROAD flow on it. `make gds` writes the layouts of the core and its three leaves to build/gds,
and `make plot` the core's picture.

Sign-off is the machine's `signoff` command, which the project needs and does not contain.
`make test` ends with the filter's sign-off verdict, after the core's. Only a last line of
SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending), which
CI prints. The continuous-integration script .ci/run installs the system packages and calls
`make test`.
