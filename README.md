# iwafe

iwafe is the receive front end of a 2.4 GHz ISM radio on IHP SG13G2, in two forms. The single
front end, iwafe, is a cascode LNA with a series interstage inductor driving a micromixer, whose
Gilbert quad switches at 2.37 GHz and hands a 30 MHz differential IF to a pair of source followers.
At typical it draws 8.9 mW and converts with 18.4 dB of voltage gain from the RF pin to the IF
(extracted leaves). The quadrature pair, iwafe_iq, is the same LNA driving two half-current mixers
whose LO comes from a divide-by-two on a 4.74 GHz clock, for a low-IF receiver that rejects its
image. At typical it draws 13.35 mW and converts with 18.9 dB on each path, with the I and Q IFs
0.02 degrees off quadrature (schematic divider and mixers, drawn leaves extracted). Every
transistor is sg13_lv, the supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

```
            +--------------------+           +-------------------------+     +-------------+
 rf --Lg--> | iwafe_lna          | lna_out   | iwafe_mixer             |     | iwafe_ifbuf |
            | M1 (CS) -Lin- M2   |---------->| CG/CS input, Rp and Ct, |---->| source      |--> ifp, ifn
            | (CG, gate at vdd)  |   Ld to   | Gilbert quad, rppd loads|     | followers   |
            +--------------------+   vdd     +-------------------------+     +-------------+
               Ls to vss                        ^ lop, lon (AC coupled)
 iref --> iwafe_bias --> vg, vcg, vmir, vlo, vq, vsf

 the pair, iwafe_iq:
 rf --Lg--> iwafe_lna --lna_out--+--> iwafe_iqmix (I) --> iwafe_ifbuf --> ifip, ifin
                                 +--> iwafe_iqmix (Q) --> iwafe_ifbuf --> ifqp, ifqn
                                        ^ lip, lin          ^ lqp, lqn (Q lags I by 90 degrees)
 lo2p, lo2n (4.74 GHz) --> iwafe_div: two CML latches, clock devices as tails, then on each of
                            the four LO lines a CMOS chain (AC-coupled first stage, inverter, driver)
```

The four coils (Lg 6.4 nH, Ls 1.5 nH, Lin 3 nH, Ld 6.8 nH, each with a Q of 12 at 2.44 GHz) sit
in netlist/iwafe.spice around the core, netlist/iwafe_core.spice, and in netlist/iwafe_iq.spice
around the pair's core, netlist/iwafe_iq_core.spice. The core holds the four leaf
cells, which are xschem schematics in cells/, each drawn in Magic by a script in layout/. The
drawn core is 358 by 183 um (65,514 um²):

![the drawn core](doc/layout.png)

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), has the full characteristics, the budget
against simulation, the noise and dynamic range, and the long sweeps with their curves. Its table of
characteristics is repeated here. Unless a row says otherwise, each figure comes from
`signoff run signoff/iwafe.toml` on 2026-12-24, the CI run, with all four leaves extracted from
their layouts (capacitance only) and estimated wire loads on the nets between them. Rows marked
model come from the Verilog-A model in the same run, with its parameters from block runs on the
extracted leaves at that corner. The model rows, cascade IIP3, model against transistor gain and
LNA IIP3, come from `signoff sim signoff/iwafe.toml model` at each corner once the model's block runs
were split from the run it is judged against (design review, The Verilog-A model). The IF offset
comes from the bench as it was then, with means over whole IF periods.

| parameter | conditions | limit | tt | slow | cold | fast | min | max | source |
|---|---|---|---|---|---|---|---|---|---|
| conversion gain (dB) | -50 dBm at 2.40 GHz, RF pin to IF | at least 14 | 18.36 | 15.69 | 19.78 | 20.20 | 15.69 | 20.20 | extracted |
| conversion gain, 12 mismatch samples (dB) | as above | at least 14 | | 15.38 to 16.21 | 19.41 to 20.38 | | 15.38 | 20.38 | extracted |
| gain change, -33 against -50 dBm (dB) | single tones | at most 1 | 0.057 | 0.033 | 0.065 | 0.079 | 0.033 | 0.079 | extracted |
| LNA noise figure (dB) | 2.40 to 2.48 GHz, to lna_out, mixer attached | at most 5 | 1.96 | 2.65 | 1.75 | 1.37 | 1.37 | 2.65 | extracted |
| S11 (dB) | 2.40 to 2.48 GHz, highest | at most -7 | -26.4 | -16.9 | -18.1 | -18.6 | -26.4 | -16.9 | extracted |
| cascade IIP3 (dBm) | 2.40 and 2.41 GHz | at least -22 | -12.3 | -9.8 | -12.8 | -13.6 | -13.6 | -9.8 | model |
| model against transistor gain (dB) | -50 dBm, against a transistor run no parameter came from | at most 1 | 0.029 | 0.013 | 0.006 | 0.066 | 0.006 | 0.066 | model and extracted |
| LNA stability factor mu | 0.1 to 10 GHz, lowest | above 1 | 1.223 | 1.243 | 1.181 | 1.203 | 1.181 | 1.243 | extracted |
| supply power (mW) | LO running, iref counted | at most 15 | 8.91 | | | | | | extracted |
| least saturation margin (V) | LO at its crossing | at least 0.05 (project) | 0.087 | 0.081 | 0.074 | 0.087 | 0.074 | 0.087 | extracted |
| LNA IIP3 (dBm), stretch | 2.40 and 2.41 GHz | at least -12 | +1.1 | | | | | | model |
| interstage gain (dB), stretch | against the cascode without Lin | at least 1.5 | 3.08 | | | | | | schematic |
| front-end noise figure, SSB (dB), stretch | to the IF, image folded in | at most 7 | 6.84 | 8.51 | 6.19 | 5.58 | 5.58 | 8.51, missed | extracted, .noise estimate |
| front-end noise figure, DSB (dB), reported | to the IF | | 3.72 | 5.36 | 3.04 | 2.50 | 2.50 | 5.36 | extracted, .noise estimate |
| IF offset (mV), reported | 12 mismatch samples, mean and 3 sigma | | -7.3 to 7.4 | | | | | | extracted |
| 1 dB compression point (dBm) | available RF power, `make compression` | | -20.0 | -17.9 | | | | | extracted |
| transistor two-tone IIP3 (dBm) | 2.40 and 2.41 GHz, `make two-tone` | | -11.7 | -8.9 | | | | | extracted |

The model's LNA intercept of +1.1 dBm is uncertain by a few dB, because the LNA's cubic term moves
its gain by only 0.02 to 0.06% at -30 dBm (design review, The Verilog-A model). The model's
intercept of 209 mV at the RF pin at tt (datasheet, Budget against simulation) corresponds to
about -3.6 dBm of available power a tone, so +1.1 dBm must not be used in a budget. The LO power
is specified from -8 to +2 dBm (datasheet, Operating conditions), since the sweep's next points
outside it give less than 14 dB of conversion gain at slow (13.73 dB at +4 dBm and 13.45 dB at
-10 dBm, `make lo-sweep`).

### The quadrature pair

The pair's rows are rows of `signoff run signoff/iwafe.toml`, the locked ones and the project's
own. Its bias, LNA and IF buffer leaves run extracted from their layouts, and its own leaves,
iwafe_iqmix and iwafe_div, on their schematics with estimated wire loads (40 fF on each LO line),
since they are not drawn yet (iq_layout in signoff/pending). The figures below come from
`signoff sim signoff/iwafe.toml BENCH` on 2026-12-25 with the design as committed, one bench at a
time, so every figure is schematic for the two new leaves.

| parameter | conditions, bench | limit | tt | slow | cold | fast |
|---|---|---|---|---|---|---|
| conversion gain, lesser path (dB) | -50 dBm at 2.40 GHz, conv_iq | at least 14 | 18.91 | 16.13 | 20.19 | 20.37 |
| IF phase error (deg) | Q against I less 90, conv_iq | at most 3 | 0.02 | 0.08 | 0.03 | 0.06 |
| gain imbalance (dB) | conv_iq | at most 0.5 | 0.008 | 0.016 | 0.014 | 0.004 |
| image rejection (dB), stretch | from the two above | at least 30 | 66.1 | 58.6 | 61.3 | 65.2 |
| supply power (mW) | clock running, conv_iq | at most 15 | 13.35 | | | |
| LO between the quad gates (V) | fundamental, lesser path, conv_iq | at least 0.45 | 0.828 | 0.611 | 0.632 | 0.947 |
| LO slope at the crossing (V/ns) | differential, lo_iq | reported | 16.98 | 9.39 | 9.73 | 26.62 |
| divider and LO drivers (mA) | own supply, lo_iq | reported | 3.15 | 2.56 | 2.33 | 3.51 |
| divider current set from the bias (mA) | margins_iq | within 15% of tt (project) | 0.941 | 0.796, missed | 0.691, missed | 1.104, missed |
| gain change, -33 against -50 dBm (dB) | both paths, comp_iq | at most 1 | 0.057 | | | 0.073 |
| LNA noise figure (dB) | pair as load, nf_iq | at most 5 | 1.96 | 2.65 | 1.76 | 1.37 |
| S11 (dB) | 2.40 to 2.48 GHz, s11_iq | at most -7 | -26.5 | -16.9 | -18.1 | -18.7 |
| least saturation margin (V) | clock at its crossing, margins_iq | at least 0.05 | 0.087 | 0.081 | 0.067 | 0.087 |
| quad gate phase error (deg) | short bench, lo_iq | at most 3 | 0.02 | 0.02 | 0.05 | 0.03 |
| quad gate phase error, 12 mismatch samples (deg) | short bench, lo_iq | at most 3 | | 4.07, missed | 5.67, missed | |
| IF phase error, 12 mismatch samples (deg) | without the LNA, if_iq | at most 3 | 4.69 (outside CI) | | 8.05, missed | |
| image rejection, 12 mismatch samples (dB), stretch | if_iq | at least 30 | 27.6 (outside CI) | | 23.0, missed | |
| divider start-up (ns) | from the end of a 1 ns supply ramp with the clock running, until both quad gates carry 90% of their final LO fundamental, startup_iq | at most 100 | 55.1 | 70.7 | 76.2 | 46.3 |
| noise figure after ideal I/Q combining (dB), stretch | .noise estimate, nf_if_iq | at most 7 | 4.77 | 6.60 | 3.98 | 3.31 |

The front end's gain settles later than the divider, since the LNA's gate bias charges its input
coupling capacitor (Cblk, 5.96 pF) through Rg (10 kohm) with a time constant above 60 ns, so the
pair's gain is not yet settled 150 ns after a 1 ns ramp at cold. No requirement bounds the time to
receive after power-up.

The LO chain is the second one: two CML latches, then on each of the four LO lines an AC-coupled
first stage held at replica voltages, an inverter and a driver into the line and a 0.1 pF coupling
cap. The design review (The second LO chain as built) compares it with the first chain and the
other two candidates. It gives an LO of at least 0.61 V at every corner at 13.35 mW,
but under mismatch the offsets of its first stages and latches move the LO's crossing, and the
quad gates' phase, the IF phase and the image rejection of the 12 samples miss, and stay in signoff/pending with their figures
(Design failures, Gate phase of the CMOS chain under mismatch). The IF rows run at cold in CI, and
at tt outside it, since the 12 tt samples would take CI over its CPU budget. The divider current
set from the bias spreads by -15% at slow, -27% at cold and +17% at fast against 15% (Design failures, Divider
bias current across corners).

The noise figure after combining is an estimate from .noise with both quads held in each LO state
(benches/nf_if_iq.sp). The planted circuit fault of the pair, lqp and lqn crossed into the Q mixer,
puts Q 90 degrees ahead of I and fails iq_gate_phase on the short bench. `make divider-range`
found the divider dividing at all 30 clock points (4.70 to 4.96 GHz, -6 to +6 dBm) at tt and at
slow, with the LO at least 0.819 V at tt and 0.524 V at slow (doc/data/divider_range.csv), and a
run of the same sweep at cold gave at least 0.581 V.

`signoff run signoff/iwafe_core.toml` judges the drawn core as a whole: zero DRC errors in the
kit's KLayout deck and an LVS match for the core and each leaf, and the conversion gain of the
extracted core with its coils, 18.16 dB at tt and 15.57 dB at slow against at least 14 dB. Its
verdict is SIGNOFF PASS. The planted layout fault (lop and lon crossed at one quad device) fails
its LVS.

It also measures two of the kit's rules on the written core with layout/rules.tcl: LU.b (17.6 um
at most from N+ to a tie, against 20 um) and the space beside wide metal on Metal1 to TopMetal2
(no violation). The planted model fault, the quad's tail sinks drawn at an eighth of their size,
fails iip3_cascade in `signoff run signoff/iwafe.toml`.

The front-end noise figure is an estimate from .noise with the quad held in each LO state
(datasheet, Noise). It misses its stretch bound of 7 dB at slow (Design failures, front-end noise
figure at slow).

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, OpenVAF, Magic, Netgen,
KLayout with its Python module (`$PYTHON_EXE`), tclsh with tcllib, and `signoff`, the project's
sign-off tool. `make plots` also needs gnuplot (Debian's gnuplot-nox). `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. While rows or parts are open, the run ends SIGNOFF OPEN, and
signoff/pending lists each of them with its reason.

| command | what it does |
|---|---|
| `make` | netlists and lays out the cells, compiles the model, runs the conv bench at typical on the extracted leaves, then prints its table of results |
| `make layouts` | runs each layout script in Magic, leaves and core, into build/layout |
| `make model` | compiles model/iwafe.va with OpenVAF into build/iwafe.osdi |
| `make check` | the tcltest cases (tests/all.tcl), then `signoff run` on each configuration in signoff/ |
| `make review-runs` | the tail current share at slow (schematic) and the interstage step-up at every corner |
| `make crossings` | the shortest benches and the margins, the pair's too, at ss 1.08 V 85 C (wcs passives), ff 1.08 V 85 C and ff 1.32 V -40 C (bcs passives) |
| `make divider-range` | the pair's divider over 4.70 to 4.96 GHz and -6 to +6 dBm at tt and slow, into doc/data/divider_range.csv |
| `make lo-sweep`, `make compression`, `make two-tone`, `make band` | the long sweeps at tt and slow on the extracted leaves, each into its table in doc/data (two-tone also runs the model for its IIP3) |
| `make plots` | draws the curves in doc/ from the tables in doc/data |

`bash .ci/run` installs what is missing, runs `make check` and ends with a line of the form
`N passed, N failed`, after printing its wall and CPU time. On a clean clone with an empty HOME on
an 8-core machine it ended with "349 passed, 0 failed" after 1635 s of wall time and 162 CPU-minutes
(2026-12-25). `signoff run signoff/iwafe.toml` ended SIGNOFF OPEN, with the rows of signoff/pending
open (the quad gates' phase and the IF phase under mismatch, the divider's bias-set current and the
pair's two model rows) and all three planted faults caught, and `signoff run signoff/iwafe_core.toml` SIGNOFF
PASS. The spec rows of iwafe took 1098 s of the wall time and its faults 387 s. A later clean-clone
run of the same circuits and benches, also on 8 cores, ended the same way but took 1854 s and 182
CPU-minutes (iwafe's spec rows 1225 s, its faults 452 s), past the 30 minutes of wall time that CI
is held to, so the margin on wall time is thin and moves with the host's speed. The long sweeps and
the 12 IF quadrature samples at tt are not part of CI.

## Files

| path | contents |
|---|---|
| cells/ | the leaf cells, hand-drawn xschem schematics: the four of iwafe and the pair's iwafe_iqmix and iwafe_div |
| layout/ | a Magic script for each leaf and one for the core, their shared drawing procs, the script that draws doc/layout.png, and rules.tcl, which measures LU.b and the wide-metal spaces on a GDS |
| netlist/ | the hand-written levels above the leaf cells, for iwafe and for the pair, and the coil model |
| benches/ | ngspice decks, one a bench, their Tcl post scripts, the model bench (model.tcl) and the long sweeps (sweep_*) |
| model/iwafe.va | the Verilog-A model of the front end |
| tcl/measure.tcl | tone amplitude at a bin, IIP3, compression step and point, slopes and the Friis sums |
| tcl/plots.tcl | the gnuplot curves of the datasheet |
| budget/friis.tcl | the hand budget of gain, noise and IIP3 |
| signoff/ | the two configurations (the front end on its extracted leaves, and the drawn core), the locked limits (a copy) and the pending list |
| runs/crossings.toml, runs/sweeps.toml | the crossing corners, for `make crossings`, and the long sweeps' benches |
| tests/ | tcltest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves, the design review, the design failures met so far and the layout picture |
| doc/data/ | the long sweeps' tables, generated by their make targets |
