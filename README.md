# iwafe

iwafe is the receive front end of a 2.4 GHz ISM radio on IHP SG13G2. A cascode LNA with a series
interstage inductor drives a micromixer, whose Gilbert quad switches at 2.37 GHz and hands a
30 MHz differential IF to a pair of source followers. Every transistor is sg13_lv, the supply is
1.08 to 1.32 V and the temperature -40 to 85 C. At typical it draws 8.8 mW and converts with
19.2 dB of voltage gain from the RF pin to the IF.

```
            +--------------------+           +-------------------------+     +-------------+
 rf --Lg--> | iwafe_lna          | lna_out   | iwafe_mixer             |     | iwafe_ifbuf |
            | M1 (CS) -Lin- M2   |---------->| CG/CS input, Rp and Ct, |---->| source      |--> ifp, ifn
            | (CG, gate at vdd)  |   Ld to   | Gilbert quad, rppd loads|     | followers   |
            +--------------------+   vdd     +-------------------------+     +-------------+
               Ls to vss                        ^ lop, lon (AC coupled)
 iref --> iwafe_bias --> vg, vcg, vmir, vlo, vq, vsf
```

The four coils (Lg 6.4 nH, Ls 1.5 nH, Lin 3 nH, Ld 6.8 nH, each with a Q of 12 at 2.44 GHz) sit
in netlist/iwafe.spice around the core, netlist/iwafe_core.spice. The core holds the four leaf
cells, which are xschem schematics in cells/.

## Results

Every figure below is from the schematic with estimated wire loads, from one
`signoff run signoff/iwafe.toml` at the four corners of the locked limits. Nothing is extracted
yet, and the Verilog-A model is not built, so its rows have no figure.

| row | limit | tt | slow | cold | fast | worst |
|---|---|---|---|---|---|---|
| conversion gain, -50 dBm (dB) | at least 14 | 19.19 | 16.08 | 20.12 | 21.99 | 16.08 |
| compression, -33 against -50 dBm (dB) | at most 1 | 0.027 | 0.020 | 0.048 | 0.043 | 0.048 |
| LNA noise figure, 2.40 to 2.48 GHz (dB) | at most 5 | 2.20 | 2.90 | 1.93 | 1.59 | 2.90 |
| S11, 2.40 to 2.48 GHz (dB) | at most -7 | -29.7 | -18.3 | -19.3 | -18.5 | -18.3 |
| LNA stability factor mu, 0.1 to 10 GHz | above 1 | 1.386 | 1.409 | 1.355 | 1.352 | 1.352 |
| supply power (mW) | at most 15 | 8.83 | | | | 8.83 |
| cascade IIP3 (dBm), model | at least -22 | | | | | not built |
| model against transistor gain (dB) | at most 1 | | | | | not built |
| interstage gain over the plain cascode (dB), stretch | at least 1.5 | 3.15 | | | | 3.15 |
| LNA IIP3 (dBm), model, stretch | at least -12 | | | | | not built |
| IF offset, 12 mismatch samples (mV), reported | | -4.8 to 9.0 (mean 2.1, and 3 sigma) | | | | |
| front-end noise figure to the IF, SSB (dB), reported | | 8.54 | 10.29 | 7.84 | 7.05 | |
| front-end noise figure to the IF, DSB (dB), reported | | 5.40 | 7.13 | 4.68 | 3.96 | |

The front-end noise figure is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so benches/nf_if.sp takes .noise with the quad held in each LO state,
folds in the image band, and divides the noise that reaches the IF directly by the conversion gain
of a short transient. It counts the tail sinks twice, so it reads high.

The hand budget (budget/friis.tcl, run before the circuits) sets these figures beside the
simulation:

| figure | budget tt | schematic tt | budget slow | schematic slow |
|---|---|---|---|---|
| conversion gain (dB) | 18.66 | 19.19 | 16.16 | 16.08 |
| noise figure to lna_out (dB) | 3.23 | 2.20 | 4.43 | 2.90 |
| cascade IIP3 at the rf pin (dBm) | -17.9 | model not built | -16.9 | model not built |

The simulated LNA noise is lower than the budget because the input uses a higher-Q match than the
plan assumed (doc/design_review.rst, changes from the plan).

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, tclsh with tcllib, and
`signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. While rows or parts are open, the run ends SIGNOFF OPEN, and
signoff/pending lists each of them with its reason.

| command | what it does |
|---|---|
| `make` | netlists the cells and runs the conv bench at typical, then prints its table of results |
| `make check` | the tcltest cases (tests/all.tcl), then `signoff run` on each configuration in signoff/ |
| `make review-runs` | the tail current share at slow and the interstage step-up at every corner |
| `make crossings` | the shortest benches at ss 1.08 V 85 C (wcs passives), ff 1.08 V 85 C and ff 1.32 V -40 C (bcs passives) |
| `make schematics` | writes the generated schematics again from their device lists |

`bash .ci/run` installs what is missing, runs `make check` and ends with a line of the form
`N passed, N failed`. On a clean clone on an 8-core machine the whole run took 70 s of wall time
and 6.2 CPU-minutes. The longest single ngspice run, the comp bench with its two transients, takes
about 25 s of CPU.

## Files

| path | contents |
|---|---|
| cells/iwafe_lna.sch | the LNA, a hand-drawn xschem schematic |
| cells/*.cell, cells/schematic.tcl | device lists of the bias, mixer and IF buffer, and the script that writes their schematics |
| cells/iwafe_bias.sch, iwafe_mixer.sch, iwafe_ifbuf.sch | schematics written by cells/schematic.tcl, committed |
| netlist/ | the hand-written levels above the leaf cells and the coil model |
| benches/ | ngspice decks, one a bench, and their Tcl post scripts |
| tcl/measure.tcl | tone amplitude at a bin, IIP3, compression step and the Friis sums |
| budget/friis.tcl | the hand budget of gain, noise and IIP3 |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| runs/crossings.toml | the crossing corners, for `make crossings` |
| tests/ | tcltest cases, their inputs in tests/cases/, and the planted fault in tests/faults/ |
| doc/ | the design review table and the design failures met so far |
