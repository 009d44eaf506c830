# iwafe

iwafe is the receive front end of a 2.4 GHz ISM radio on IHP SG13G2. A cascode LNA with a series
interstage inductor drives a micromixer, whose Gilbert quad switches at 2.37 GHz and hands a
30 MHz differential IF to a pair of source followers. Every transistor is sg13_lv, the supply is
1.08 to 1.32 V and the temperature -40 to 85 C. At typical it draws 8.9 mW and converts with
18.4 dB of voltage gain from the RF pin to the IF (extracted leaves).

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
cells, which are xschem schematics in cells/, each drawn in Magic by a script in layout/. The
drawn core is 358 by 183 um (65,514 um²):

![the drawn core](doc/layout.png)

## Results

Every figure below comes from one `signoff run signoff/iwafe.toml` at the four corners of the
locked limits, with all four leaves extracted from their layouts (capacitance only) and estimated
wire loads on the nets between them, unless the row says otherwise. The Verilog-A model is not
built yet, so its rows have no figure.

| row | limit | tt | slow | cold | fast | worst |
|---|---|---|---|---|---|---|
| conversion gain, -50 dBm (dB) | at least 14 | 18.36 | 15.69 | 19.78 | 20.20 | 15.69 |
| conversion gain, 12 mismatch samples (dB), project row | at least 14 | | 15.38 to 16.21 | 19.41 to 20.38 | | 15.38 |
| compression, -33 against -50 dBm (dB) | at most 1 | 0.057 | 0.033 | 0.065 | 0.079 | 0.079 |
| LNA noise figure, 2.40 to 2.48 GHz (dB) | at most 5 | 1.96 | 2.65 | 1.75 | 1.37 | 2.65 |
| S11, 2.40 to 2.48 GHz (dB) | at most -7 | -26.4 | -16.9 | -18.1 | -18.6 | -16.9 |
| LNA stability factor mu, 0.1 to 10 GHz | above 1 | 1.223 | 1.243 | 1.181 | 1.203 | 1.181 |
| supply power (mW) | at most 15 | 8.91 | | | | 8.91 |
| least saturation margin (V), project row | at least 0.05 | 0.087 | 0.081 | 0.074 | 0.087 | 0.074 |
| least saturation margin, 12 mismatch samples (V), project row | at least 0.05 | | 0.068 | 0.069 | | 0.068 |
| cascade IIP3 (dBm), model | at least -22 | | | | | not built |
| model against transistor gain (dB) | at most 1 | | | | | not built |
| interstage gain over the plain cascode (dB), schematic LNA copies, stretch | at least 1.5 | 3.08 | | | | 3.08 |
| LNA IIP3 (dBm), model, stretch | at least -12 | | | | | not built |
| IF offset, 12 mismatch samples (mV), reported | | -7.3 to 7.4 (mean and 3 sigma) | | | | |
| front-end noise figure to the IF, SSB (dB), stretch | at most 7 | 6.84 | 8.51 | 6.19 | 5.58 | 8.51, missed |
| front-end noise figure to the IF, DSB (dB), reported | | 3.72 | 5.36 | 3.04 | 2.50 | |

`signoff run signoff/iwafe_core.toml` judges the drawn core as a whole: zero DRC errors in the
kit's KLayout deck and an LVS match for the core and each leaf, and the conversion gain of the
extracted core with its coils, 18.16 dB at tt and 15.57 dB at slow against at least 14 dB. Its
verdict is SIGNOFF PASS. The planted layout fault (lop and lon crossed at one quad device) fails
its LVS.

The front-end noise figure is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so benches/nf_if.sp takes .noise with the quad held in each LO state and
with all four switches held off, and counts each noise generator once: those ahead of the switches
by their density at the signal and image frequencies, the loads and followers by their density at
the IF. It misses its stretch bound of 7 dB at slow (Design failures, front-end noise figure at
slow).

The hand budget (budget/friis.tcl, run before the circuits) sets these figures beside the
simulation on the extracted leaves:

| figure | budget tt | extracted tt | budget slow | extracted slow |
|---|---|---|---|---|
| conversion gain (dB) | 18.66 | 18.36 | 16.16 | 15.69 |
| noise figure to lna_out (dB) | 3.23 | 1.96 | 4.43 | 2.65 |
| cascade IIP3 at the rf pin (dBm) | -17.9 | model not built | -16.9 | model not built |

The simulated LNA noise is lower than the budget because the input uses a higher-Q match than the
plan assumed (Design review, changes from the plan).

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen, KLayout
with its Python module (`$PYTHON_EXE`), tclsh with tcllib, and `signoff`, the project's sign-off
tool. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. While rows or parts are open, the run ends SIGNOFF OPEN, and
signoff/pending lists each of them with its reason.

| command | what it does |
|---|---|
| `make` | netlists and lays out the cells, runs the conv bench at typical on the extracted leaves, then prints its table of results |
| `make layouts` | runs each layout script in Magic, leaves and core, into build/layout |
| `make check` | the tcltest cases (tests/all.tcl), then `signoff run` on each configuration in signoff/ |
| `make review-runs` | the tail current share at slow (schematic) and the interstage step-up at every corner |
| `make crossings` | the shortest benches and the margins at ss 1.08 V 85 C (wcs passives), ff 1.08 V 85 C and ff 1.32 V -40 C (bcs passives) |

`bash .ci/run` installs what is missing, runs `make check` and ends with a line of the form
`N passed, N failed`. On a clean clone with an empty HOME on an 8-core machine it ended with
"94 passed, 0 failed" after 1120 s of wall time. The two signoff runs took most of it: the front end
on its extracted leaves about 14 minutes, and the drawn core about 2 minutes. One conversion
transient on the extracted leaves takes a little over a CPU-minute.

## Files

| path | contents |
|---|---|
| cells/ | the four leaf cells, hand-drawn xschem schematics |
| layout/ | a Magic script for each leaf and one for the core, their shared drawing procs, and the script that draws doc/layout.png |
| netlist/ | the hand-written levels above the leaf cells and the coil model |
| benches/ | ngspice decks, one a bench, and their Tcl post scripts |
| tcl/measure.tcl | tone amplitude at a bin, IIP3, compression step and the Friis sums |
| budget/friis.tcl | the hand budget of gain, noise and IIP3 |
| signoff/ | the two configurations (the front end on its extracted leaves, and the drawn core), the locked limits (a copy) and the pending list |
| runs/crossings.toml | the crossing corners, for `make crossings` |
| tests/ | tcltest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, the design failures met so far and the layout picture |
