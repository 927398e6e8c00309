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

All figures are from the schematic (the leaves' xschem netlists with estimated wire loads), made
by the sign-off run of `make test` in a fresh clone on the evening of 2026-12-24, on the circuit of
this version. That run could not read the dc bench at slow, whose measurement then needed five
clean samples after a transfer off the pole's path. The slow dc figure below is the same run's
waveforms read by the present measurement, which needs four. The leaves are drawn, but the core
is not assembled or extracted yet, so no figure comes from a layout.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| gain_typical | 0.97 to 1.03 | 0.983 | typical | step |
| gain | 0.97 to 1.03 | 0.980 to 0.986 | typical, slow, fast | step |
| cutoff | 261 to 319 kHz | 290.0 to 290.3 kHz | typical, slow, fast | step |
| dc_error | 2 mV or less | 0.90 mV at typical, 0.78 mV at slow, 0.92 mV at fast | typical, slow, fast | dc |
| transfer_time | 40 ns or less | 28.2 to 33.8 ns at -40 C, 29.0 to 31.7 ns at 85 C | slow, 1.08 V, ten mismatch samples each | transfer |
| noise | 700 uV rms or less | 459 uV rms (estimate from .noise) | typical, 85 C | noise |
| supply_current | 100 uA or less | 76.2 uA | typical | supply |
| comparator_delay | 3 ns or less | 2.13 ns | slow | comparator |
| source_headroom | 0.8 V or more | 0.928 to 0.948 V | 1.08 V, -40 C, each process | sources |
| coarse_overshoot (own) | 0.3 ns or more | 0.92 to 1.16 ns | typical, slow, fast | overshoot |
| coarse_overshoot_mismatch (own) | 0.3 ns or more | 0.77 to 1.31 ns | slow and fast, -40 and 85 C, two samples each | overshoot |
| step_late (own) | no late cycle | 0 | typical, slow, fast | step |
| hold_step (own) | 1 mV or less | 2.9 to 4.3 mV, not met | typical, slow, fast | step |
| hold_step_dc (own) | 1 mV or less | 3.2 to 4.6 mV, not met | typical, slow, fast | dc |
| powerup (own) | 20 cycles or less | 16 cycles | slow | powerup |
| thd, model_agreement | model | not built | | |
| testmode rows, logic and flow rows | | not built | | |
| gain_1v0, cutoff_1v0 (stretch) | as above | 0.980, 290.1 kHz | typical at 1.0 V | step |

The gain of 0.983 comes from the step bench, whose start is not yet settled. The dc bench's
best-fit gain over five levels is 0.993 to 0.995 in the same run, and the design notes split the
error (Gain error).

Rows not met and parts not built stand in signoff/pending with their reasons.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply |
| vin | input | signal, 0.6 V +/- 200 mV |
| vcm | input | 0.6 V common-mode reference, also the sources' dump node |
| iref | input | 2 uA bias current, sunk by the IP |
| phi1, phi2 | input | 10 MHz non-overlapping clocks, 47 ns wide with 3 ns gaps |
| vout | output | held output; sample it at the end of phi2, since it still moves by up to 4 mV after phi2 falls and back at phi1's fall |
| late | output | high when the last transfer had not finished at phi2's fall, valid while phi2 is low |

A deck that instantiates the IP (here as xip, with its output on net out and vdd and vcm as
parameters) needs an initial state for the virtual ground and the output. Without it ngspice finds
no operating point at slow, whether phi1 starts high or low. Every bench here also gives the fine
latch, the one latch that phi1 does not clear, a state for the operating point:

    .ic v(xip.vx)={vdd} v(out)={vcm}
    .nodeset v(xip.xcore.xcontrol.ff)=0 v(xip.xcore.xcontrol.ffb)={vdd}

The IP itself powers up from zero supply with no initial state (power-up bench); the lines are
needed only for a simulation that starts at full supply.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves: cbsc_network, cbsc_comparator, cbsc_control, cbsc_sources, and the control's own gates cbsc_replica and cbsc_finegate |
| netlist/ | hand SPICE levels: cbsc_core.spice (comparator, control, sources) and cbsc_lpf.spice (the IP) |
| bench/ | ngspice decks, one for each row of the specification that is built |
| measure/ | Python measurements run after the decks, with their tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | KLayout scripts of the drawn leaves (comparator, sources, control) and the project's own rule script |
| doc/ | design review and design notes |

The control is drawn with the kit's standard-cell symbols (sg13g2_stdcells) for every gate with no
special job. Their transistor netlists come from the kit's sg13g2_stdcell SPICE library, which the
sign-off configuration includes in every simulation.

## Running it

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), GNU
make, Python 3 with venv, and the sign-off tool `signoff`. Python packages (numpy, scipy, pytest, klayout) are
installed into build/venv from PyPI by the make targets that need them.

Step response at the typical corner, which prints the gain and the cutoff:

    make step

All tests: the measurement scripts' tests, then the whole sign-off run:

    make test

Outside CI, `make crossings` runs the block benches at the crossings of the ranges, and `make
montecarlo` runs the transfer bench over 50 mismatch samples and writes its yield record to
doc/montecarlo.txt. Each leaf's layout is written by `build/venv/bin/python -m layout.NAME
build/gds/cbsc_NAME.gds`.

`make test` ends with the sign-off verdict. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending), which
CI prints. The continuous-integration script .ci/run installs the system packages and calls
`make test`.
