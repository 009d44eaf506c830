# iwafe

iwafe is the receive front end of a 2.4 GHz ISM radio on IHP SG13G2. A cascode LNA with a series
interstage inductor drives a micromixer, whose Gilbert quad switches at 2.37 GHz and hands a
30 MHz differential IF to a pair of source followers. Every transistor is sg13_lv, the supply is
1.08 to 1.32 V and the temperature -40 to 85 C. At typical it draws 8.6 mW and converts with
18.8 dB of voltage gain from the RF pin to the IF.

```
 rf --Lg--+ gate   iwafe_lna                      iwafe_mixer                     iwafe_ifbuf
          Cblk--M1 (CS) --d1--Lin--s2-- M2 (CG) --lna_out--Cc--X--+ M5 (CG) --Rp,Ct--> tail A
                |                         gate at vdd    |        + M1m diode   Cm     |  Gilbert
               Ls                                       Ld       + M2m mirror --Rp,Ct--> tail B quad
                                                         |                              |
                                                        vdd       rppd loads, IF cap --> followers --> ifp, ifn
   iref --> iwafe_bias: cascode PMOS mirrors into replicas --> vg vcg vmir vlo vq vsf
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
| conversion gain, -50 dBm (dB) | at least 14 | 18.76 | 15.51 | 19.61 | 21.62 | 15.51 |
| compression, -33 against -50 dBm (dB) | at most 1 | 0.026 | 0.020 | 0.044 | 0.041 | 0.044 |
| LNA noise figure, 2.40 to 2.48 GHz (dB) | at most 5 | 2.22 | 2.93 | 1.96 | 1.60 | 2.93 |
| S11, 2.40 to 2.48 GHz (dB) | at most -7 | -28.4 | -17.8 | -18.8 | -18.8 | -17.8 |
| LNA stability factor mu, 0.1 to 10 GHz | above 1 | 1.386 | 1.409 | 1.355 | 1.352 | 1.352 |
| supply power (mW) | at most 15 | 8.57 | | | | 8.57 |
| cascade IIP3 (dBm), model | at least -22 | | | | | not built |
| model against transistor gain (dB) | at most 1 | | | | | not built |
| interstage gain over the plain cascode (dB), stretch | at least 1.5 | 3.12 | | | | 3.12 |
| LNA IIP3 (dBm), model, stretch | at least -12 | | | | | not built |
| IF offset, 12 mismatch samples (mV), reported | | -4.6 to 8.9 (mean and 3 sigma) | | | | |
| front-end noise figure to the IF, SSB (dB), reported | | 8.69 | 10.55 | 7.99 | 7.14 | |
| front-end noise figure to the IF, DSB (dB), reported | | 5.55 | 7.40 | 4.83 | 4.05 | |

The front-end noise figure is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so benches/nf_if.sp takes .noise with the quad held in each LO state,
folds in the image band, and divides the noise that reaches the IF directly by the conversion gain
of a short transient. It counts the tail sinks twice, so it reads high.

The hand budget (budget/friis.tcl, run before the circuits) sets these figures beside the
simulation:

| figure | budget tt | schematic tt | budget slow | schematic slow |
|---|---|---|---|---|
| conversion gain (dB) | 18.66 | 18.76 | 16.16 | 15.51 |
| noise figure to lna_out (dB) | 3.23 | 2.22 | 4.43 | 2.93 |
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
`N passed, N failed`.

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
