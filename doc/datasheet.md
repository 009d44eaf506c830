# iwafe datasheet

iwafe is the receive front end of a 2.4 GHz ISM radio on IHP SG13G2. An inductively degenerated
cascode LNA, with a series inductor between its common-source and common-gate stages, drives a
micromixer. The micromixer's Gilbert quad switches at 2.37 GHz and hands a 30 MHz differential IF
to a pair of NMOS source followers. Every bias comes from one 50 uA reference through mirrors.
All transistors are sg13_lv MOS. The drawn core holds the four blocks without their coils; the
four coils (Lg, Ls, Lin, Ld) are placed outside it.

At typical the front end converts with 18.4 dB of voltage gain from the RF pin to the IF, with a
single-sideband noise figure of 6.8 dB to the IF and a cascade IIP3 of -12.3 dBm (model), and
draws 8.9 mW from 1.2 V.

## Pins

The drawn core, iwafe_core, has these pins. netlist/iwafe.spice shows the coils in place.

| pin | side, layer | type | connection |
|---|---|---|---|
| vdd | top, Metal2 | supply | 1.08 to 1.32 V |
| vss | lower left, Metal2 | supply | ground and substrate |
| iref | left, Metal3 | input | 50 uA into the pin from a reference tied to vdd |
| gate | left, Metal3 | RF input | M1's gate; Lg (6.4 nH) from the RF pad |
| source | top, Metal4 | coil | Ls (1.5 nH) to vss |
| d1, s2 | top, Metal4 | coil | Lin (3 nH) between M1's drain and M2's source |
| lna_out | top, Metal4 | coil | Ld (6.8 nH) to vdd |
| lop, lon | right, Metal3 | LO input | 2.37 GHz, 0 dBm from 100 ohm differential, AC coupled inside |
| ifp, ifn | right, Metal3 | IF output | 30 MHz differential, about 0.54 V common mode at typical, for 2 kohm and 2 pF across the pair |

The coils are modelled with a Q of 12 at 2.44 GHz (netlist/coil.spice).

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd (V) | 1.08 | 1.20 | 1.32 |
| temperature (C) | -40 | 27 | 85 |
| reference current iref (uA) | | 50 | |
| RF input frequency (GHz) | 2.40 | | 2.48 |
| LO frequency (GHz) | | 2.37 | |
| LO power, available from 100 ohm, at the fundamental (dBm) | -8 | 0 | +2 |
| IF load across ifp and ifn | | 2 kohm and 2 pF | |

The four corners of the characteristics:

| corner | process | vdd (V) | temp (C) | rppd, MIM | judges |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typ | typical |
| slow | ss | 1.08 | 85 | bcs, wcs | least gain, most noise |
| cold | ss | 1.08 | -40 | wcs, wcs | least headroom |
| fast | ff | 1.32 | -40 | wcs, bcs | most gain and current |

## Electrical characteristics

Unless a row says otherwise, each figure comes from `signoff run signoff/iwafe.toml` on
2026-12-24, the CI run, on the front end with its four leaves extracted from their layouts
(capacitance only) and estimated wire loads on the nets between them. Rows marked model come from
the Verilog-A model in the same run, with its parameters from block runs on the extracted leaves at
that corner. The model rows, cascade IIP3, model against transistor gain and LNA IIP3, come from
`signoff sim signoff/iwafe.toml model` at each corner once the model's block runs were split from
the run it is judged against (design review, The Verilog-A model). The IF offset comes from the
bench as it was then, with means over whole IF periods. Minimum and maximum are over the four
corners.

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

The front-end noise figure misses its stretch bound at slow; Design failures (front-end noise
figure at slow) has the analysis. The drawn core as a whole converts with 18.16 dB at tt and
15.57 dB at slow (`signoff run signoff/iwafe_core.toml`, extracted core with its coils).

The model's LNA intercept of +1.1 dBm is uncertain by a few dB, because the LNA's cubic term moves
its gain by only 0.02 to 0.06% at -30 dBm (design review, The Verilog-A model). The budget table's
intercept of 209 mV at the RF pin at tt corresponds to about -3.6 dBm of available power a tone,
so +1.1 dBm must not be used in a budget.

## Budget against simulation

budget/friis.tcl was run before any circuit existed. This table sets its terms beside the
simulation, stage by stage. The LNA's transconductance and intercept and the mixer's
transimpedance and intercept current are the model's parameters, taken from block runs on the extracted leaves
(`signoff sim signoff/iwafe.toml model`), and the rest are CI figures on the extracted leaves.

| stage and figure | budget tt | simulated tt | budget slow | simulated slow |
|---|---|---|---|---|
| LNA: transconductance, RF pin to mixer (mS) | 52.0 | 65.1 | 39.0 | 54.7 |
| LNA: noise figure to lna_out (dB) | 3.23 | 1.96 | 4.43 | 2.65 |
| LNA: intercept at the RF pin (mV) | 56 | 209 | 56 | 272 |
| mixer and followers: IF volts per ampere into the mixer (ohm) | 165 | 127 | 165 | 111 |
| mixer: intercept current (mA) | 3.00 | 5.10 | 3.00 | 5.37 |
| cascade: conversion gain (dB) | 18.66 | 18.36 | 16.16 | 15.69 |
| cascade: IIP3 (dBm) | -17.9 | -12.2 (model) | -16.9 | -9.8 (model) |

The budget's mixer term is T_X (2/pi) k_sw R_L A_sf, which the plan put at 165 ohm. In the model
the quad steers about 0.4 of the RF current that enters the mixer, where the plan's T_X was 0.9,
and the LNA's higher transconductance makes up for it. The LNA is more linear than planned,
and its cubic term is small and expanding, so the mixer sets the cascade intercept. The LNA's noise is lower than the budget because the input match has a
higher Q than the plan assumed. The budget's noise figure stops at lna_out, so the front end's
noise to the IF has no budget line; it is in the next section.

## Noise

The mixer's noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so benches/nf_if.sp runs .noise with the quad held in each LO state, and once
more with all four switches held off. The generators ahead of the switches count by their density
at the signal (2.40 GHz) and image (2.34 GHz) frequencies, and the loads and followers by their
density at the IF. The two held states are averaged, since the LO spends half of each period in
either. Noise folded down from the odd LO harmonics and the switches' own noise near the LO
crossings are not in the estimate.

| figure (dB) | tt | slow | cold | fast |
|---|---|---|---|---|
| SSB noise figure to the IF | 6.84 | 8.51 | 6.19 | 5.58 |
| DSB noise figure to the IF | 3.72 | 5.36 | 3.04 | 2.50 |
| LNA noise figure to lna_out, worst in band | 1.96 | 2.65 | 1.75 | 1.37 |

The Verilog-A model carries the SSB figure as a white noise voltage in series with its RF pin,
v_n^2 = 4 k T0 Rs (F - 1), with Rs = 50 ohm and T0 = 290 K.

## Dynamic range

The noise floor in a 2 MHz channel is -174 dBm/Hz + 10 log10(2 MHz) + NF(SSB), and the
spurious-free dynamic range is two thirds of the distance from that floor to the IIP3. The IIP3 is
the model's, the row's figure.

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| noise floor, 2 MHz (dBm) | -104.2 | -102.5 | -104.8 | -105.4 |
| IIP3, model (dBm) | -12.2 | -9.8 | -12.7 | -13.4 |
| spurious-free dynamic range (dB) | 61.3 | 61.8 | 61.4 | 61.3 |

## Long sweeps

Three make targets run sweeps that are too long for CI, on the front end with its extracted
leaves at tt and slow. Each writes a CSV in doc/data/ with the run that made it, and
`make plots` draws the curves below from those files (tcl/plots.tcl, gnuplot).

The runs were made on 2026-12-24 between 06:55 and 07:59 UTC, and the CSV headers give each
run's time. A miss is a point that failed to run, an IM3 slope outside 3 +/- 0.3, or a point that
had not settled (the IF tone moved by more than 0.05 dB from one IF period to the next in a single
tone run, or by more than 0.1 dB when the two-tone window starts 20 ns earlier).

| sweep | figure | tt | slow | misses |
|---|---|---|---|---|
| `make compression`, -50 dBm upward | 1 dB compression point, available (dBm) | -20.0 | -17.9 | none |
| `make two-tone`, -40 to -24 dBm a tone | IIP3, available per tone (dBm) | -11.7 | -8.9 | tt: -28 and -24 dBm, slopes 2.70 and 2.66; slow: -40 dBm not settled (0.21 dB) |
| `make two-tone` | IIP3 from the model, for comparison (dBm) | -12.17 | -9.77 | |
| `make lo-sweep`, -10 to +6 dBm | gain at the nominal LO (dB) | 18.37 | 15.69 | none |
| `make lo-sweep` | peak gain and its LO power | 18.95 dB at -4 dBm | 15.90 dB at -2 dBm | |
| `make lo-sweep` | LO power range within 1 dB of the peak (dBm) | -8.1 to +1.0 | -8.0 to +2.3 | |
| `make band` | S11 at 2.40 and 2.48 GHz (dB) | -28.3, -26.4 | -21.0, -16.9 | none |
| `make band` | LNA noise figure at 2.40 and 2.48 GHz (dB) | 1.88, 1.96 | 2.52, 2.65 | none |

The two-tone intercept is fitted over every level without a miss, -40 to -32 dBm at tt and -36 to
-24 dBm at slow. The transistors' intercept lies within
1 dB of the model's at both corners, which supports the model's two drive levels as a measure of
the cubic terms. The misses are kept in doc/data/two_tone.csv. At tt the slope falls below 2.7
above -28 dBm, where higher orders set in, and at slow the lowest level had not settled in 60 ns.

The nominal LO drive (0.37 V a side, +0.25 dBm on this scale) sits past the gain peak, 0.6 dB
below it at tt and 0.2 dB at slow. Above the peak the gain falls, by 3.3 dB at +6 dBm at tt.
The LO power range of the operating conditions, -8 to +2 dBm, spans the sweep's points at which
slow holds the 14 dB of the conversion gain row (14.93 and 15.09 dB at its ends). The next points
outside it fall below 14 dB at slow, to 13.73 dB at +4 dBm and 13.45 dB at -10 dBm. The model's
switching function, a tanh of the LO voltage, can only rise with LO amplitude, so the model holds
near the nominal drive and not across this sweep.

![gain against RF power](compression.png)

![two-tone intermodulation](two_tone.png)

![gain against LO power](lo_sweep.png)

![S11 and LNA noise figure](band.png)

## Area and layout

The drawn core is 358 by 183 um (65,514 um²). The quad is common-centroid (ABBA over BAAB, with
dummies) and its LO is routed as a symmetric pair. M1m and M2m are interdigitated, and the loads,
Rp pair, followers and sinks are drawn as matched pairs. Substrate ties ring each block; the
largest distance from N+ to a tie is 17.6 um against 20 um for LU.b (layout/rules.tcl).

![the drawn core](layout.png)
