Design review
=============

The plan of iwafe was reviewed before any circuit existed. The reviewers worked cases by hand
against the requirements and the plan, and each finding below was fixed in the plan before the
first cut was drawn. The first four tables keep each finding with the run that covered it and what
that run gave on the first-cut schematic with estimated wire loads; those figures are the first
cut's, kept as they were. The last section, on noise, headroom and the drawn core, holds the
current design, whose figures come from the extracted leaves unless a row says otherwise.

Runs named in the table:

- ``signoff run signoff/iwafe.toml`` (CI), all four corners
- ``make review-runs``, the tail share at slow and the interstage step-up at every corner
- ``make crossings``, the shortest benches at the three crossings of the specification's ranges
- ``signoff run signoff/iwafe_core.toml`` (CI), DRC, LVS and extraction of the drawn core, its
  conversion gain at tt and slow, and LU.b and the wide-metal spaces measured on its GDS
- ``signoff sim signoff/iwafe.toml model``, the model bench by itself, and the same on a patched
  copy for the model fault
- ``make lo-sweep``, ``make compression``, ``make two-tone`` and ``make band``, the long sweeps at
  tt and slow, whose results are in the datasheet

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - The stacked micromixer cannot bias at ss, 1.08 V, -40 C. The quad gates would need
       1.07 to 1.16 V and a diode at X puts vcg near 1.24 V.
     - serious
     - M1m and M2m take their gate DC from vmir through Rm and their RF from X through Cm. The quad
       is folded off the input stack through the Rp returns and the tail caps Ct, with its own
       tail sinks.
     - conv at cold prints Vds - Vdsat of every stacked device. The least margin in the signal
       path is 0.149 V (tail sink). vlo sits 0.168 V and vcg 0.167 V below vdd (signoff run, cold).
   * - R2
     - Capacitance at X loses LNA current, so only 0.36 to 0.58 of it reaches the quad.
     - serious
     - L = 0.13 um input devices near gm/Id of 14, and Ld with Cc resonating lna_out and X.
     - benches/tail.sp at slow, differential tail current over the LNA output current: 0.96 to
       1.00 from 2.40 to 2.48 GHz, against 0.8 asked (make review-runs).
   * - R3
     - The gain budget was high by 2 dB and the gain-worst corner was not in CI.
     - serious
     - Budget with T_X, k_sw and A_sf. The slow corner takes rppd at bcs.
     - conversion_gain at slow is 16.08 dB against 14 dB (signoff run). The worst crossing, ff at
       1.08 V and 85 C with bcs passives, gives 17.02 dB (make crossings).
   * - R4
     - The noise budget left out the mixer that the nf bench keeps attached.
     - serious
     - F_mix is in budget/friis.tcl, and the band edge at slow is watched.
     - nf at slow, 2.40 to 2.48 GHz, both held LO states: 2.90 dB against 5 dB (signoff run).
   * - R5
     - Lin's current gain was outside the G_m and IIP3 budgets.
     - serious
     - Lin is counted in G_m, and the input match is tuned with Lin in place.
     - v(d1)/v(g1) at 2.44 GHz is 1.87 at tt and 1.77 to 1.96 over the corners (make review-runs).
       The cascade IIP3 needs the model, which is not built yet, so iip3_cascade stays pending.
   * - R6
     - The interstage comparison handicapped its baseline with the interstage MIMs.
     - moderate
     - The lna bench's baseline has neither Lin nor Cd1 and Cs2, at the same vg and vcas.
     - lna at tt: 3.15 dB with 3.83 mA against 3.86 mA in the baseline (signoff run).
   * - R7
     - DC on lop and lon never reaches the quad, so .noise saw all four devices on.
     - moderate
     - nf drives the quad gate nets directly by their hierarchical names.
     - nf prints the quad currents in both states. The on devices carry 716 uA and the off ones
       under 1 pA at tt, and both states give 2.20 dB (signoff run).
   * - R8
     - An LO pulse starting at -0.37 V charges the coupling caps and skews the offset.
     - moderate
     - The LO starts at its mean, halfway up an edge, and windows open after 30 ns, far more than
       five LO bias time constants (1.6 ns).
     - offset prints the change between two successive IF-period means. The largest over 12
       samples is 0.8 uV against 0.1 mV (signoff run).
   * - R9
     - The IF followers run out of headroom at cold.
     - moderate
     - Long-channel followers (L = 0.5 um) and sinks, with a follower Vgs near 0.4 V.
     - conv at cold: IF common mode 0.40 V and follower sink margin 0.24 V. compression at cold
       is 0.048 dB (signoff run).
   * - R10
     - A 1:4 input mirror fault could not move the cascade IIP3.
     - moderate
     - The model fault starves the quad tail sinks to an eighth instead.
     - Not built yet. The model, its bench and this fault are on the pending list.
   * - R11
     - A layout fault could not fail in a configuration of kind models.
     - moderate
     - The drawn core gets its own configuration of kind analog.
     - Not built yet. The layout, signoff/iwafe_core.toml and the layout fault are pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - S1
     - Only the LNA's noise figure was simulated, and the model would have taken it as the front
       end's. M2m, the tail sinks, Rp, the loads, the followers and the image band were missing.
     - serious
     - benches/nf_if.sp estimates the noise figure from the RF source to the IF with the quad held
       in each LO state, image band included. Its figure, not the LNA's, is to set the model's
       input noise.
     - Rows frontend_nf_ssb and frontend_nf_dsb (reported, no limit). At tt the estimate is
       8.54 dB SSB and 5.40 dB DSB, against 2.20 dB for the LNA alone. The worst corner is slow,
       10.29 dB SSB (signoff run). The tail sinks make most of the noise that reaches the IF
       directly.

Changes from the plan
---------------------

The first cut moved away from the plan in a few places. Each change has its reason and the run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Change
     - Reason
     - Run
   * - vcas is vdd, and the bias cell has no vcas output.
     - The cascode gate at vdd leaves M1 the most Vds at cold (0.22 V margin). Any lower vcas
       costs 10 to 25% of the LNA current before M1 leaves saturation.
     - conv margins at cold (signoff run)
   * - Rd, a 372 ohm rppd from vdd to the LNA output, was added.
     - Without it Ld and the M2 drain form an almost lossless tank at 6 to 8 GHz, and mu fell to
       1.03 to 1.08. With Rd it is 1.35 to 1.41 at every corner and crossing.
     - stab (signoff run, make crossings)
   * - Lin is 3 nH with 97 fF interstage MIMs, not 5 to 10 nH with 1.7 to 3.4 pF.
     - The 192 um devices give most of the interstage capacitance. Larger MIMs cost noise.
       About 1.9 dB of the 3.1 dB interstage gain is the larger M1 gate swing (Miller effect at d1).
     - lna at every corner, 2.76 to 3.49 dB (make review-runs)
   * - Lg 6.4 nH, Ls 1.5 nH and Cex 0.44 pF, a higher-Q input than the plan's.
     - The RF devices use the kit's gate resistance (rfmode=1), a fixed 40 ohm per instance, so
       M1 and M2 are four instances each. The input then gives an LNA noise figure of 2.20 dB.
     - nf, s11 (signoff run)
   * - The LNA replica is 1:48 at 80 uA (83 uA since the reference became a diode).
     - A 1:10 to 1:20 replica of a 3.6 mA stage would take more than the whole bias budget.
     - conv power 8.83 mW at tt (signoff run)
   * - The bias cell's PMOS branches are cascoded, except those into vcg and vlo. The NMOS copies
       of iref are plain long-channel devices.
     - vcg and vlo sit within 0.2 V of vdd at cold, which leaves no room for a cascode. The NMOS
       copies do not run at matched Vds (Mn1 follows vdd - Vsg of Mp0), and with L = 1 um that
       costs a few percent of current, which no row feels.
     - conv prints the Vds - Vdsat of the vcg and vlo sources, 27 and 28 mV at cold (signoff run)
   * - The quad devices are 30 um (six fingers), and the vlo replica resistor is 5 kohm.
     - The vlo source left saturation at cold with 20 um devices and 6 kohm. The wider quad runs at
       the replica's 10 uA/um at the LO crossing, so the tails keep their margin with a lower vlo.
     - conv at slow, sink margin 0.071 V, and at cold, vlo 0.168 V below vdd (signoff run)

Review of the changes
---------------------

The changes above were reviewed in the same way, by hand, by a reviewer who had no part in them.
One fault was shown with its failing case. The other rows are points that the review raised, with
what was done about them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - C1
     - The kit's rfmode=1 gate resistance is 40 ohm per instance, not taken from the layout, and
       Magic's extraction does not pass rfmode on. The extracted LNA would lose its 10 ohm and read
       about 0.56 dB optimistic (1.66 dB at tt), or 4.09 dB at slow with merged fingers.
     - moderate
     - The extracted M1 and M2 must carry the drawn gate resistance, by rfmode on exactly four
       instances each or by a resistance worked out from the drawn fingers and contacts, with a
       check of their own that fails otherwise.
     - Not built yet. The rule is in the description of the pending layout and core_config items.
   * - C2
     - Whether the vcg and vlo PMOS sources stay in saturation at cold could not be settled by hand.
       Once conv printed their margins, they sat 23 and 41 mV inside the triode region.
     - moderate
     - PMOS mirror devices three times wider, a wider quad with a 5 kohm vlo resistor and a
       5.5 kohm vcg resistor.
     - conv prints both margins, 27 and 28 mV at cold and at least 81 mV elsewhere (signoff run).
   * - C3
     - The one-finger LNA replica has about 5.4 mV of threshold spread (one sigma), which at 3 sigma
       moves M1's current by about 17% and the gain by about 1 dB.
     - minor
     - None yet. At slow the gain is 16.08 dB, so the 3 sigma case leaves about 15 dB against 14 dB.
     - Not run. The mismatch run covers the offset only.
   * - C4
     - budget/friis.tcl still carries the plan's coil noise term of 0.09, and the coils chosen
       (Lg 6.4 nH, Ls 1.5 nH at a Q of 12) give about 0.20.
     - minor
     - The budget is kept as the plan's, run before the circuits. The simulated LNA noise figure,
       which includes the coil loss, is what the rows judge.
     - nf (signoff run)

Noise, headroom and the drawn core
----------------------------------

The first cut's front-end noise estimate counted the tail sinks twice, the sinks then made a fifth
of the front end's added noise, and several bias devices sat within 30 mV of triode. The changes
below mend these, and the core is now drawn in Magic, so the rows are judged on the extracted
leaves. The CI run below means ``signoff run signoff/iwafe.toml`` on the extracted leaves, and the
core run means ``signoff run signoff/iwafe_core.toml``.

Changes
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Change
     - Reason
     - Run
   * - The tail sinks Mqa and Mqb are degenerated by Rsa and Rsb (about 220 ohm), and the sink
       replica Mrq by Rq, 12 times their resistance.
     - The sinks made 19% of the added noise at tt. A degenerated sink's noise current is near
       4kT/R instead of 4kT gamma gm.
     - nf_if, tail sinks 19.4% of the added noise before and 9.5% after at tt (schematic)
   * - vlo comes from vdd through Rlo (about 1.2 kohm), pulled down by Mnl, a copy of iref. The
       quad replica Mrl, Rl and the PMOS source Mpl are gone.
     - The degeneration needs about 0.13 V more at the tails, and the old vlo source already sat
       28 mV from triode at cold. vlo now sits 60 to 90 mV under vdd and the tails 0.35 V or more
       at cold.
     - margins at every corner
   * - Rc is 4.7 kohm, down from 5.5 kohm.
     - The vcg source sat 27 mV from triode at cold. X moves down by about 30 mV.
     - margins, m1m and mpv
   * - The cascode bias diode Mpc0 is an eighth of Mp0, and the sources of the vq and LNA replicas
       have no cascode.
     - The mirror devices under their cascodes had 16 to 27 mV of margin at every corner. Those two
       replicas sit high, so a cascode above them had no room.
     - margins at every corner
   * - Mp0 is a plain diode, Mp0c is gone, and Mpg is 100 um.
     - At ff, 1.08 V, 85 C the reference cascode sat 21 mV inside triode (case D2). The cascoded
       copies now run a few percent below the reference, and the wider Mpg gives the LNA most of it
       back.
     - make crossings, margins
   * - M1 and M2 are one instance each of 4 um, ng=1, m=48, rfmode=1.
     - The layout draws 48 fingers of 4 um, and extraction gives each finger its own rfmode device
       (case C1).
     - nf, s11
   * - The leaves lost their estimated wire loads, which now stand in netlist/iwafe_core.spice on
       the nets between the leaves and out to the coils and pads.
     - Each leaf is extracted from its layout. The core netlist without the estimates is what LVS
       of the drawn core sees.
     - the CI run, the core run
   * - The transient benches settle for 15 ns and measure one IF period at an 8.33 ps step limit.
     - One transient on the extracted leaves took about 5 CPU-minutes with 30 ns and two periods at
       4.17 ps. On the schematic at tt the shorter window moves the gain by 0.007 dB.
     - conv, comp, nf_if and offset in the CI run

The four leaf schematics are now drawn with wires by hand. A sorted diff of each netlist against
the one before showed the devices unchanged except the estimated wire loads, which left, and the
typed-out junction areas, which the kit's wrapper computes when as=0. Dropping the areas alone left
S11 at exactly its value.

Findings
~~~~~~~~

Cases N1, N2, B1 and the follow-ups of C1 and C3 were found while the changes were made. Cases D1
to D7 come from a review of the changes by a reviewer who had no part in them and got only the
specification, the plan and the changed design, and who ran each case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - N1
     - The front-end noise estimate added the noise that reaches the IF with a switch held on to
       the noise converted from RF. The tail sinks were in both, and with a running LO their noise
       at 30 MHz is chopped away. The old direct term gave the two sinks about 60% and the loads
       about 19% of the noise reaching the IF directly.
     - serious
     - nf_if holds all four switches off for the noise that reaches the IF unconverted, and takes
       that state's RF noise off the converted terms, so every generator counts once. The kit's
       OSDI devices are summed from their named sources.
     - nf_if: at tt 8.54 dB SSB before and 7.14 dB with the new counting on the same design
       (schematic). tcltest cases nf_if-1 and nf_if-2.
   * - N2
     - With the counting mended, the tail sinks were 19.4% of the added noise at tt and 16.8% at
       slow.
     - serious
     - Degenerated sinks and vlo from vdd (changes above).
     - nf_if in the CI run: 6.84 dB SSB at tt, 8.51 at slow, 6.19 at cold and 5.58 at fast, against a
       stretch bound of 7 dB, missed at slow (signoff/pending). Breakdown below.
   * - B1
     - The vcg and vlo PMOS sources had 27 and 28 mV of Vds - Vdsat at cold and the tail sinks
       71 mV at slow, and once every saturated device was printed, the mirror devices under their
       cascodes showed 16 to 27 mV at every corner.
     - serious
     - Every device that must stay saturated keeps 50 mV, and the least of them is the row
       bias_margin, nominal and over 12 mismatch samples at slow and cold.
     - bias_margin in the CI run: 0.087, 0.081, 0.074 and 0.087 V at tt, slow, cold and fast; mismatch
       least 0.068 V at slow and 0.069 V at cold
   * - C1
     - The extracted M1 and M2 are simulated finger by finger, each 4 um finger with its own rfmode
       device of 73.9 ohm, so 1.54 ohm per device, against 10.7 ohm for the first cut's four
       12-finger instances. The extracted LNA read 1.96 dB at tt and 2.64 dB at slow against the
       schematic's 2.18 and 2.86 dB. Restoring 9.16 ohm in a copy of the extracted netlist gave 2.12
       and 2.82 dB.
     - moderate
     - The schematic now writes M1 and M2 as the layout draws them, 48 fingers with rfmode each, so
       both carry the same gate resistance. The rest of the difference is the drawn junctions,
       which share diffusion between fingers.
     - nf: 2.07 dB at tt on the schematic, 1.96 dB in the CI run
   * - C3
     - The one-finger LNA replica's spread was not run.
     - minor
     - Rows gain_mismatch and bias_margin_mismatch, 12 fixed-seed samples at slow and at cold.
     - the CI run: least gain 15.38 dB at slow and 19.41 dB at cold against 14 dB
   * - D1
     - The margins bench built its vector with compose, which read a negative margin as a minus
       sign. At ff, 1.08 V, 85 C, Mp0 at 0.079 V and Mp0c at -0.021 V printed a least margin of
       0.058 V.
     - serious
     - benches/margins.tcl takes the least of every printed margin.
     - tcltest cases margins-1 and margins-2, a negative margin first and last
   * - D2
     - At ff, 1.08 V, 85 C with bcs passives Mp0c had -21 mV of margin. Mp0's and Mp0c's Vsd add up
       to Mp0's Vsg, 58 mV over their two Vdsat there. Longer or narrower mirror devices moved the
       fault to Mn2 or Mpv.
     - moderate
     - Mp0 a diode, Mp0c removed (changes above).
     - make crossings: least margin 0.077 V at ss, 1.08 V, 85 C with wcs passives, 0.079 V at ff,
       1.08 V, 85 C and 0.087 V at ff, 1.32 V, -40 C with bcs passives
   * - D3
     - The extracted leaves hold elements at their own level (xfe.xcore.xbias itself), which no
       breakdown group matched, so nf_if gave no figure on the extracted leaves.
     - serious
     - The groups take a leaf's own instance name too.
     - tcltest case nf_if-1.4; nf_if in the CI run
   * - D4
     - Held 0.42 V under vlo, the switches' off state pulled vlo down through Rlp and Rln and left
       73 uA in each switch at fast.
     - minor
     - The off state holds the four gates at vss, and prints the switch currents.
     - nf_if in the CI run: at most 1.6 nA in a switch at any corner
   * - D5
     - Six of the mixer's p+ tie strips had no metal path to vss, so counting wired ties the quad's
       N+ lay 46 um from one, against 20 um for LU.b. The LNA's Rd and Rg had floating guard rings.
     - moderate
     - The strips are strapped to the vss rail, and Rd and Rg are drawn without guard rings.
     - A one-off KLayout check of metal connectivity on the mixer's GDS: every tie wired, N+ at most
       8.8 um from a wired tie. The measured rule is not in CI yet (rules, signoff/pending).
   * - D6
     - The tail-share review bench reads the current in Ct's series resistor, which extraction
       renames, so make review-runs failed.
     - minor
     - That review run takes the schematic.
     - make review-runs
   * - D7
     - The interstage comparison mixed an extracted LNA with a schematic copy, 3.70 dB against
       2.99 dB with both on the schematic.
     - minor
     - Both arms are schematic copies of the LNA, and both drive the mixer as it is simulated.
     - lna in the CI run: 3.08 dB at tt

The drawn core itself: the quad is common centroid, ABBA over BAAB with dummies at the row ends,
with glp and gln in one channel between the rows, each reaching two outer halves in one row and two
inner halves in the other, so both see the same length, vias and crossings. M1m and M2m share one
20-finger row, interdigitated, with M5 beside it, and the Rp pair, the loads, the sinks with their
degeneration, the followers and the follower sinks are drawn as matched pairs. The extracted mixer
gives about 1 dB less conversion gain than its schematic at tt. The core run gives 18.16 dB at tt and
15.57 dB at slow for the whole extracted core against 18.36 and 15.69 dB with extracted leaves and
estimated wires between them.

Noise breakdown
~~~~~~~~~~~~~~~

Each group's share of the noise that the front end adds, referred to the source, from nf_if on the
schematic, before the tail-sink change (with the new counting) and after it. Extraction renumbers
the devices, so on the extracted leaves the mixer's devices fall into one group.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Group
     - tt before
     - tt after
     - slow before
     - slow after
   * - LNA with its coils
     - 38.2%
     - 38.8%
     - 30.7%
     - 31.2%
   * - loads Rldp and Rldn
     - 14.6%
     - 18.5%
     - 17.9%
     - 20.3%
   * - mixer input M5, M1m, M2m and Rm
     - 13.0%
     - 15.0%
     - 12.0%
     - 13.5%
   * - followers and their sinks
     - 9.4%
     - 12.5%
     - 16.2%
     - 18.9%
   * - tail sinks with their degeneration
     - 19.4%
     - 9.6%
     - 16.8%
     - 9.5%
   * - returns Rpa and Rpb
     - 2.9%
     - 3.5%
     - 3.3%
     - 3.9%
   * - quad
     - 2.4%
     - 2.1%
     - 3.0%
     - 2.6%
   * - bias
     - 0.1%
     - 0.1%
     - 0.1%
     - 0.1%
   * - front-end noise figure, SSB
     - 7.15 dB
     - 6.90 dB
     - 8.73 dB
     - 8.53 dB

The runs: ``signoff sim signoff/iwafe.toml nf_if --schematic --samples 0 --corner tt,slow``, on
the first cut with the present nf_if bench for the columns before, and on the present design for
the columns after. On the extracted leaves (the CI run) the figure is 6.84 dB at tt and 8.51 dB at slow.

Crossings
~~~~~~~~~

``make crossings`` ran stab, s11, nf, conv and margins on the extracted leaves at the three
crossings after the changes, and every row held:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - conversion gain
     - LNA noise figure
     - S11
     - mu, least margin
   * - ss, 1.08 V, 85 C, wcs passives
     - 17.36 dB
     - 2.59 dB
     - -16.8 dB
     - 1.187, 0.077 V
   * - ff, 1.08 V, 85 C, bcs passives
     - 15.47 dB
     - 2.19 dB
     - -21.2 dB
     - 1.261, 0.079 V
   * - ff, 1.32 V, -40 C, bcs passives
     - 18.90 dB
     - 1.41 dB
     - -18.5 dB
     - 1.260, 0.087 V

The Verilog-A model
-------------------

model/iwafe.va is one module with ports rf, lop, lon, ifp, ifn and vss. The pin sees a series R,
L and C to vss, with a white noise voltage in series ahead of it. The pin voltage drives the LNA,
a transconductance with a cubic term, into the mixer. The mixer adds its own cubic term in the RF
current, keeps the share of that current that the quad steers, and multiplies it by
tanh(V(lop, lon) / v_sw). The product flows into the load across the quad outputs, a resistor and
a capacitor, and the followers copy that voltage to ifp and ifn with a gain and an output
resistance about the IF common mode. The LO ports draw no current.

benches/model.tcl finds every parameter at the corner from block runs on the extracted leaves
(`signoff help spec`, command benches). None of them is the run that the model is compared with.

- The LNA runs use the front end with an ammeter between lna_out and the mixer, in a copy of
  netlist/iwafe_core.spice made at run time, and the quad held with glp high by sources on the
  gate nets, as in the nf bench. An .ac over 2.40 to 2.48 GHz fits the series R, L and C of the
  input. An .ac at 2.40 GHz with one ampere injected at lna_out gives the LNA's output impedance
  (266 ohm in parallel with 9.4 nH at tt, inductive at every corner). Short transients at -50 and
  -30 dBm give the transconductance and its cubic term from the pin voltage and the mixer current.
- The mixer runs use the core without the LNA, with the LO running and the IF loaded by 2 kohm and
  2 pF. The RF comes from a Norton source with the LNA's output impedance, returned to vdd as Ld
  is, at the mixer currents of the two LNA runs. They give the transimpedance, the mixer's cubic
  term and its steered share, given the tanh of the bench's LO waveform.
- The load R and C and the followers' gain and output resistance come from .ac runs at 30 MHz
  with one ampere across the quad outputs and then across the IF outputs.
- The switching width is 2 Id/gm of a quad device at the LO crossing, divided by the LO's share
  that reaches the quad gates (an .ac from the LO sources at 2.37 GHz).
- The input noise is set from the front end's SSB noise figure to the IF (the .noise runs of
  benches/nf_if.sp, with the conversion gain that refers the IF noise taken from the block runs),
  v_n^2 = 4 k T0 Rs (F - 1), never from the LNA's noise figure, which leaves out the mixer, the
  followers and the image.
- The transistor gain that the model is judged against comes from benches/conv.sp at -50 dBm,
  the whole front end, and from nothing else.

The model then runs the conversion at -50 dBm and two tones at 2.40 and 2.41 GHz at -40, -35 and
-30 dBm a tone, once whole and once with the mixer's cubic term removed for the LNA's own
intercept. The IM3 products at 20 and 50 MHz are taken in a 100 ns window, and the worse of the
two intercepts is the figure.

The parameters and results below come from ``signoff sim signoff/iwafe.toml model`` on the
extracted leaves (tt in one run, the other three corners in a second). The figures of the last
five rows are the model's.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter or figure
     - tt
     - slow
     - cold
     - fast
   * - input R, L, C (ohm, nH, fF)
     - 47.2, 6.21, 689
     - 44.1, 6.42, 732
     - 45.9, 6.31, 737
     - 49.9, 6.04, 645
   * - LNA transconductance (mS)
     - 65.1
     - 54.7
     - 64.8
     - 75.3
   * - LNA intercept at the pin (mV), from an expanding cubic term
     - 209
     - 272
     - 260
     - 272
   * - mixer intercept current (mA)
     - 5.10
     - 5.37
     - 4.84
     - 5.51
   * - steered share of the RF current
     - 0.41
     - 0.40
     - 0.42
     - 0.39
   * - switching width at the LO ports (mV)
     - 188
     - 189
     - 160
     - 185
   * - load across the quad outputs (ohm, pF)
     - 686, 1.08
     - 656, 1.18
     - 797, 1.18
     - 725, 0.98
   * - SSB noise figure behind the input noise (dB)
     - 6.84
     - 8.51
     - 6.19
     - 5.58
   * - conversion gain, model (dB)
     - 18.36
     - 15.69
     - 19.78
     - 20.19
   * - model against transistors (dB)
     - 0.002
     - 0.002
     - 0.004
     - 0.005
   * - cascade IIP3, model (dBm)
     - -12.2
     - -9.8
     - -12.7
     - -13.4
   * - IM3 slope of the cascade, model
     - 3.03
     - 3.02
     - 3.02
     - 3.02
   * - LNA IIP3, model (dBm)
     - -3.4
     - -1.4
     - -1.3
     - -1.7

The mixer sets the cascade intercept, since the LNA's own cubic term is small and expanding. The
budget (budget/friis.tcl) had planned 56 mV at the LNA and 3 mA at the mixer, for
-17.9 dBm at tt; the model gives -12.2 dBm.

Until the block runs were split, the bench set the mixer's steered share from the noise bench's
conversion transient at -50 dBm and then compared the model with that same transient, so the
agreement read 0.002 to 0.005 dB by construction and could not fail. Now the LNA's terms come from
the front end with the quad held, the mixer's from the mixer fed through the LNA's output
impedance, and the comparison from a separate whole front-end transient. The model's equations did
not change. Both sets of figures are on the extracted leaves, from
``signoff sim signoff/iwafe.toml model`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - slow
     - cold
     - fast
   * - gain error against the transistors, old bench (dB)
     - 0.002
     - 0.002
     - 0.004
     - 0.005
   * - gain error, separate block runs (dB)
     - 0.029
     - 0.013
     - 0.006
     - 0.066
   * - cascade IIP3, separate block runs (dBm)
     - -12.3
     - -9.8
     - -12.8
     - -13.6
   * - LNA IIP3, separate block runs (dBm)
     - +1.1
     - +1.5
     - +5.9
     - +2.0

The LNA's own cubic term moves its gain by only 0.02 to 0.06% at -30 dBm, which is near what the
transient resolves, so the LNA's intercept is uncertain by a few dB (it was -3.4 dBm at tt with
the old bench). It stays far above its stretch bound of -12 dBm, and the cascade is set by the
mixer. Driven at -30 dBm and above, the mixer's input stage drifts with a time constant near
15 ns. The LNA runs are read between 5 and 9 ns to save time, so that slow expansion is left out
and the cascade intercept reads a few tenths of a dB low. A fixed cubic term could not represent
it anyway.

The planted model fault draws the quad's tail sinks at an eighth of their size, Mqa and Mqb with
0.63 um fingers and Rsa and Rsb 1.5 um wide, in the schematic and in the layout. The replica is
left as it was, so each tail carries 75 uA in place of 652 uA at tt (schematic operating point).
One faulted model run on the extracted leaves at tt (``signoff sim signoff/iwafe.toml model``
on a patched copy) gave a cascade IIP3 of -25.6 dBm against the bound of at least -22 dBm, with a
mixer intercept current of 1.63 mA and a conversion gain of 14.3 dB. With the separate block runs
the same faulted run gives -25.5 dBm. The fault was declared on
iip3_cascade after that run, and the faults check of every CI run repeats it at all four corners.
On the schematic the same fault gave -27.7 dBm at tt and -25.2 dBm at slow.
A first version of the fault drew only the resistors narrower, which left the tails at a fifth of
their current. The quad's source impedance then rose and more of the RF current went into Rpa and
Rpb, so the quad did not clip, and the model gave -19.8 dBm at tt and -17.1 dBm at slow on the
extracted leaves, above the bound (Design failures, tail fault too weak).

The quadrature pair
-------------------

iwafe_iq is the front end with two half-current mixers in quadrature, driven from a divide-by-two
on a 4.74 GHz clock (netlist/iwafe_iq.spice and netlist/iwafe_iq_core.spice). It reuses the bias,
LNA and IF buffer leaves, drawn and extracted, and adds iwafe_iqmix and iwafe_div, which are not
drawn yet and run on their schematics with estimated wire loads. The figures in this section come
from ``signoff sim signoff/iwafe.toml BENCH`` on that mix, at the corners named, unless a row says
otherwise.

Runs named below:

- ``conv_iq``, the conversion transient of the pair at -50 dBm, both paths, with the LO at the quad
  gates and the supply power
- ``comp_iq``, both paths at -33 and -50 dBm in one bench
- ``lo_iq``, the short bench: the bias, the divider and both mixers from the operating point, for
  the quadrature of the quad gates, its mismatch samples and the planted Q swap
- ``startup_iq``, the same circuit from a 1 ns supply ramp with the clock running
- ``margins_iq``, the operating point of the pair with the clock at its crossing
- ``s11_iq``, ``nf_iq`` and ``nf_if_iq``, the match, the LNA's noise with the pair as its load, and
  the noise estimate after ideal I/Q combining

Findings of the plan's review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - Q1
     - The LO buffers give the quads too little swing, which costs each path its gain.
     - serious
     - Buffers of 1.35 mA into 520 ohm rppd with their own tail replicas, sized for the LO
       window of the plan, and the row iq_lo_swing.
     - conv_iq with the first buffers: 0.57, 0.41, 0.43 and 0.63 V at tt, slow, cold and fast
       against at least 0.45 V (Design failures, LO swing at slow and cold). With the CMOS drivers
       of the second chain: 0.830, 0.612, 0.618 and 0.947 V, so the row is met, and the gain is
       18.9, 16.1, 20.2 and 20.4 dB against 14 dB (The second LO chain as built).
   * - Q2
     - A copy of the degenerated quad sink has no headroom as the buffers' tail at cold.
     - serious
     - Plain tails, each with its own diode replica from vsf, and AC-coupled buffer inputs biased
       from vbb, 0.12 V under vdd, so the tails keep their margin whatever the latch level.
     - margins_iq prints every device of the divider. The least margin of the pair is 0.074 V at
       cold (the bias cell's Mpm), and the buffer pair's is 0.068 V at fast.
   * - Q3
     - 20 ns of start-up is impossible, since the bias takes about 44 ns at cold.
     - moderate
     - div_startup counts from the end of the supply ramp, bias included, within 100 ns.
     - startup_iq: 48.8, 60.6, 67.8 and 40.4 ns at tt, slow, cold and fast.
   * - Q4
     - The pair's benches push CI past 30 minutes.
     - moderate
     - Compression at tt and fast in one bench; the quadrature, mismatch and fault rows on the
       short bench; one conv_iq timed before the rows were set; the offset bench halved.
     - A conv_iq transient takes about 195 CPU-seconds, a lo_iq run about 20, a startup_iq run
       about 100. CI prints its wall and CPU time.

The agreement of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - M1
     - model_agreement could not fail: the steered share came from the transient that the model
       was compared with, so the agreement read 0.002 to 0.005 dB whatever the model's structure.
     - serious
     - The LNA's terms from the front end with the quad held, the mixer's from the mixer fed
       through the LNA's output impedance with the LO running, and the comparison against a
       separate whole front-end transient (The Verilog-A model, above).
     - ``signoff sim signoff/iwafe.toml model`` on the extracted leaves: 0.029, 0.013, 0.006 and
       0.066 dB at tt, slow, cold and fast, against at most 1 dB.

Fresh review of the pair
~~~~~~~~~~~~~~~~~~~~~~~~

The pair's schematics and benches were given to a reviewer who had no part in them, with the
specification and the plan. It worked its cases with short schematic runs of its own (divider,
mixers, bias, LNA and buffers all on their schematics) and by hand, and reported these.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - F1
     - iq_lo_swing failed at slow and cold with the first buffers (0.404 and 0.403 V). The plan
       gives the LO window both at the quad gates and at the mixers' LO pins, and the LO sweep's
       lo_pin_v is taken at the pins, ahead of the coupling caps, where it reads 1.18 times more.
     - serious
     - The row is read at the quad gates, behind the coupling caps, which is the stricter of the
       two. The buffers were resized three times (Design failures, LO swing at slow and cold).
     - conv_iq, as in Q1. Met with the second chain, at 0.612 V at slow and 0.618 V at cold.
   * - F2
     - The hold clock devices sat 30 mV over Vdsat at cold and 11 mV at the ss 1.08 V 85 C
       crossing with wcs passives, against 50 mV.
     - serious
     - The hold clock devices have 5 fingers, the data clock devices 8.
     - margins_iq: the hold clock devices are no longer the least margin at any corner.
   * - F3
     - The quad gates' edges are 100 to 135 ps against the plan's 60 ps, since the buffer's output
       pole (730 ohm against about 0.1 pF) lay below the LO.
     - moderate
     - The loads went to 520 ohm at 1.35 mA, which moved the pole near 3 GHz. Faster still costs
       power that the 15 mW row at tt does not leave.
     - conv_iq: the gain holds at every corner. The edge itself is not a row. The second chain's
       CMOS drivers give 9.5 to 26.6 V/ns of differential slope at the crossing (lo_iq).
   * - F4
     - The start-up bench's 3 mV of .ic on one master output decayed before the supply was up, so
       the start rested on the simulator's round-off.
     - moderate
     - 2 fF more on one master output in the start-up bench, stated in the deck.
     - startup_iq, as in Q3. With the 2 fF on mn in place of mp (a copy of the bench, outside
       CI, on the second LO chain) the start took 57.65, 72.42, 74.95 and 49.21 ns at tt, slow,
       cold and fast, the same to the printed digits as with it on mp, and the gate phase came out
       the same, so the start does not hang on which output gets the tie-break.
   * - F5
     - The CPU budget counted only conversion transients; the 90 ns short bench at 36 runs would
       have added about 50 CPU-minutes.
     - moderate
     - The short bench runs from its operating point (20 ns) for the quadrature, mismatch and
       fault rows, and the supply ramp runs once a corner.
     - CI's printed CPU time.
   * - F6
     - The divider's self-oscillation lies at 4.76 GHz at tt, 4.22 GHz at cold and 3.83 GHz at
       fast, and dies out at slow, not inside 4.70 to 4.96 GHz at every corner as planned.
     - minor
     - None yet. The divider divides at 4.70 and 4.96 GHz and at -6 and +6 dBm at every corner
       in the review's runs, which is what the plan's placement was for.
     - ``make divider-range`` at tt and slow.

The review also found, without a fault: the phase conventions hold (the Q LO lags in both start
states, and Q's IF then leads I's by 90 degrees), the image rejection formula is that of ideal
combining, the half-current pair loads lna_out as one mixer does (200 ohm at 36.7 degrees against
189 ohm at 36.8 degrees at 2.44 GHz), the divider disturbs vsf by 0.2 to 0.5 mV peak to peak, and
the planted Q swap reads 180 degrees on the short bench's nodes.

Changes from the plan
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Change
     - Reason
     - Run
   * - The divider takes its bias from vsf alone, through an RC filter, a 50 uA copy of the vsf
       replica and PMOS mirrors into its own replicas. The bias cell is unchanged.
     - The drawn bias cell and its LVS stay as they are. The filter keeps the clock off the IF
       followers' bias.
     - margins_iq, conv_iq at every corner
   * - iq_lo_swing is the fundamental between glp and gln, not half of it.
     - The plan's LO figures "a side" (0.28 V for 13.45 dB at slow, 0.54 V for 15.66 dB) are the LO
       sweep's lo_pin_v, the differential fundamental, so the window is set in that quantity.
     - conv_iq
   * - The short bench is two decks of one circuit: lo_iq from the operating point and
       startup_iq from the supply ramp.
     - CPU time (F5). Mismatch and the planted swap bear on the quadrature, not on the start-up.
     - lo_iq, startup_iq
   * - The offset bench averages two windows of 20 LO periods each, not two IF periods.
     - It halves a bench that runs 12 samples. At tt the offset read 0.158 mV both ways and the
       drift between windows 0.33 uV against 0.13 uV.
     - offset (signoff sim, tt, one sample each way)

IF quadrature under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quad gates' phase (iq_quadrature_mismatch) leaves out the mixers and the IF, so the pair's IF
phase error under mismatch has a bench of its own, ``if_iq``. It runs the bias, both mixers with
the divider and the two IF buffers, without the LNA and the coils, which are common to both paths.
lna_out is driven by a Norton source with the LNA's output impedance (266 ohm in parallel with
9.4 nH) carrying a wanted tone at 2.40 GHz. The run starts from the operating point with the
divider's latch set, and I and Q are compared over one IF period from 15 ns. A second window from
11 ns moves the phase by 0.12 degrees at tt and 0.16 degrees at cold. With the first LO chain one
run took about 14 s with every leaf on its schematic and about 40 s with the drawn leaves
extracted. With the second chain's CMOS drivers it takes about 65 s extracted, so 12 samples cost
about 13 CPU-minutes a corner. The rows run at cold in CI, and the tt samples outside it, since
CI's 200 CPU-minutes do not leave room for both. The image rejection comes from the same run's
gain and phase errors, as for ideal combining.

Before the LO chain was reworked (first buffers, 25 fF estimated LO lines), ``signoff sim
signoff/iwafe.toml if_iq --corner tt,cold --samples 12`` gave these IF phase errors, in degrees:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Corner
     - Samples 1 to 12
   * - tt
     - 2.39, 1.58, 2.13, 2.96, 0.80, 1.97, 0.88, 3.75, 2.69, 1.27, 0.89, 2.87
   * - cold
     - 3.05, 1.99, 2.74, 3.29, 1.09, 1.55, 0.54, 4.34, 2.89, 1.71, 1.19, 3.14

Five of the 24 samples miss the bound of 3 degrees. The image rejection ran from 28.4 dB (cold,
sample 8) to 39.4 dB.

Shares of the IF phase error
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make shares`` runs the same bench for each sample with the mismatch of every device, of none,
and of each group of devices alone (the other devices get mm_ok=0, the bias cell stays nominal).
A masked device draws no number, so the groups' draws differ from the whole run's, and only their
sigmas add in squares. The run below is on the first LO chain (12 samples, schematic leaves,
doc/data/shares_first_chain.csv):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Group
     - tt mean (deg)
     - tt sigma (deg)
     - cold mean (deg)
     - cold sigma (deg)
   * - none, the fixed part
     - -0.076
     - 0
     - 0.020
     - 0
   * - clock inputs and the divider's bias
     - -0.083
     - 0.004
     - 0.016
     - 0.005
   * - latches
     - -0.30
     - 0.55
     - -0.36
     - 0.91
   * - LO buffers and their bias
     - 0.41
     - 1.61
     - 0.59
     - 1.80
   * - quads, their sinks and LO coupling
     - -0.15
     - 0.12
     - -0.03
     - 0.12
   * - mixer input stages (M5, M1m, M2m, Cc, Cm, Rm, Rpa, Rpb)
     - 0.17
     - 1.00
     - 0.29
     - 1.16
   * - IF loads and followers
     - -0.07
     - 0.04
     - 0.02
     - 0.06
   * - groups in root-sum-square
     -
     - 1.98
     -
     - 2.33
   * - every device
     - 0.00
     - 1.95
     - 0.11
     - 2.24

The groups add up to the whole within 5%, so the error is the sum of independent terms. The
fixed part (the clock's duty error and the systematic skew) is under 0.1 degrees. The LO buffers
carry two thirds of the variance and the mixer input stages a quarter. With a sine-like LO of
0.4 V at the quad gates, an offset or a gain difference between the I and Q buffers moves the
crossing in time, and a latch's offset does the same less strongly through the buffers. The
clock's own devices, the quads and the IF add almost nothing. The next chain must therefore
steepen the LO at the quad gates or drop the buffers, and the input stages come next.

Three candidates for the second LO chain
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Three chains were built on the schematic divider and mixers, each with 40 fF of estimated line on
every LO output, and measured with ``signoff sim signoff/iwafe.toml BENCH --schematic`` (lo_iq,
margins_iq, startup_iq and conv_iq at the four corners, lo_iq with 12 samples at slow and cold,
if_iq with 12 samples at cold). The buffers of the first chain are the reference.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - First chain (buffers)
     - Latches drive the quads
     - Buffers with rppd replica tails
     - CMOS drivers
   * - LO at the quad gates, tt / slow / cold / fast (V)
     - 0.557 / 0.41 / 0.406 / 0.63
     - 0.486 / 0.447 / 0.421 / 0.516
     - 0.570 / 0.469 / 0.500 / 0.630
     - 0.964 / 0.695 / 0.757 / 1.104
   * - Slope at the crossing, tt / slow / cold / fast (V/ns)
     - 10.8 / - / 6.85 / -
     - 10.4 / 9.45 / 8.21 / 10.8
     - 10.6 / 7.97 / 8.17 / 12.7
     - 20.5 / 11.3 / 12.2 / 33.1
   * - Divider and drivers, tt / slow / cold / fast (mA)
     - 4.30 / 3.43 / 2.95 / 5.09
     - 3.14 / 2.99 / 2.65 / 3.27
     - 3.62 / 3.22 / 2.90 / 4.02
     - 3.14 / 2.43 / 2.36 / 3.56
   * - Bias-set part, spread from tt (slow / cold / fast)
     - not bias-set
     - -3.5% / -14.5% / +6.8%
     - tails -4.6% / -13.1% / +9.4%, latches -19% / -30% / +22%
     - -17.9% / -27.9% / +20.9%
   * - Pair at tt (mW)
     - 14.72
     - 13.18
     - 13.88
     - 13.35
   * - Gate phase, most of 12 samples, slow / cold (deg)
     - 2.25 (both)
     - 1.29 / 2.51
     - 1.35 / 2.18
     - 2.26 / 4.60
   * - IF phase, most of 12 samples at cold (deg)
     - 4.34
     - 3.71
     - 4.34
     - 3.53
   * - Least saturation margin (V)
     - 0.074 (Mpm, cold)
     - -0.270 (clock devices and their replica, cold)
     - 0.058 (buffer tails, slow)
     - 0.074 (Mpm, cold)
   * - Start-up, tt / slow / cold / fast (ns)
     - 48.8 / 60.6 / 67.8 / 40.4
     - 75.4 / none / none / 57.2
     - 56.4 / 66.9 / 72.8 / 47.5
     - 50.1 / 62.7 / 68.6 / 42.0

The first chain's tt and cold figures come from the short bench with the 40 fF lines. Its slow and
fast LO come from the earlier conv_iq runs with 25 fF lines, its slow and fast currents from the
plan's review, and its IF figure from the 12 samples above. The clock's duty error is under
0.025% in every candidate.

The latches cannot drive the quads at 1.08 V. Their low level stops near 0.41 V at cold, since
the tail node under the data pair averages only 0.12 to 0.15 V while running, and the clock
devices sit in triode at the crossing at tt, slow and cold. More load or more current did not
move it within 3.2 mA, and the divider did not start at slow. This confirms the plan's reviewer.

The rppd replica holds I times R in the buffers, and the LO reached 0.45 V at every corner, but
only at 3.62 mA. The latches, whose current follows their clock devices' thresholds and the
supply, set the swing that the buffers can switch, and they are also where most of the IF error
now came from.

The CMOS drivers give a near-square LO of 0.69 to 1.10 V with twice the slope, at 3.14 mA and
13.35 mW at tt. Each LO line has its own chain: a first stage whose gates are AC-coupled to one
latch output and held at replica voltages, so its current comes from the bias and not from its
own thresholds, then a restoring inverter and a driver into the line and a 0.15 pF coupling cap.
Its remaining misses were the gate phase under mismatch at cold, the IF phase at cold and the
spread of the bias-set current. It was chosen and worked on, as below.

The second LO chain as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the four LO lines has its own chain after the latches. Its first stage is an inverter whose
NMOS and PMOS gates are AC-coupled (6 um cmim) to one latch output and held through 19 um rppd at
the voltages of two diode replicas, Mrn and Mrp, so the stage's resting current is a copy of the
bias. Mrp's current comes from Mbb, a copy of the vsf branch, and Mrn's from Mpi, a PMOS on vbp at
half the first stage's PMOS, so the NMOS half follows the PMOS half. A restoring inverter (4/2 um)
and a driver (7/3.5 um) follow, into 40 fF of estimated line
and 0.1 pF of coupling to the quad gates. The latches have 2 um wide rppd loads, 12 um data pairs,
6 um hold pairs and 21 and 15 um clock devices. The divider's reference Mref copies the vsf branch
through a cascode (Mcr), biased from a two-diode stack (Mcb, and Mcs at 1.5 um) with a leak that
starts it.

The figures below are from ``signoff sim signoff/iwafe.toml BENCH`` on 2026-12-25
with the bias, LNA and IF buffers extracted and iwafe_div and iwafe_iqmix on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, bench
     - tt
     - slow
     - cold
     - fast
   * - LO at the quad gates, lesser path (V), conv_iq
     - 0.828
     - 0.611
     - 0.632
     - 0.947
   * - Differential slope at the crossing (V/ns), lo_iq
     - 16.98
     - 9.39
     - 9.73
     - 26.62
   * - Divider and drivers (mA), lo_iq
     - 3.146
     - 2.557
     - 2.334
     - 3.512
   * - Part set from the bias (mA), margins_iq
     - 0.941
     - 0.796 (-15.4%)
     - 0.691 (-26.5%)
     - 1.104 (+17.3%)
   * - Conversion gain, lesser path (dB), conv_iq
     - 18.91
     - 16.13
     - 20.19
     - 20.37
   * - IF phase error, nominal (deg), conv_iq
     - 0.02
     - 0.08
     - 0.03
     - 0.06
   * - Supply power (mW), conv_iq
     - 13.35
     -
     -
     -
   * - Start-up (ns), startup_iq
     - 55.12
     - 70.73
     - 76.22
     - 46.26

The LO now holds at least 0.61 V at every corner, so iq_lo_swing is met, and the pair draws 13.35 mW
at tt against the 13.5 mW budget. The least saturation margin is 0.067 V (Mpb, cold). The clock's
duty error is under 0.002%. At the three crossings of the specification's ranges (``make
crossings``) the gain is at least 16.55 dB and the LO at least 0.616 V (at ss, 1.08 V, 85 C with wcs
passives). Mref keeps only 24.8 mV over Vdsat at ff, 1.08 V, 85 C with bcs passives, against
the 50 mV the four corners are held to (Design failures, Reference cascode at the ff, 1.08 V, 85 C
crossing), and the pair draws 16.9 mW at ff, 1.32 V, -40 C (the specification sets power at typical only).

Under mismatch the chain misses. ``signoff sim signoff/iwafe.toml if_iq --corner tt,cold`` (12
samples, the run of 2026-12-25, drawn leaves extracted) gave these IF phase errors, in degrees,
against the first chain's above:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Corner
     - Samples 1 to 12
   * - tt
     - 3.19, 1.81, 0.11, 4.55, 4.69, 2.01, 3.27, 2.70, 0.95, 1.12, 0.14, 3.57
   * - cold
     - 4.77, 1.38, 0.04, 6.10, 8.05, 2.20, 4.44, 2.68, 2.43, 2.05, 1.39, 7.20

Ten of the 24 samples miss 3 degrees, and the image rejection falls to 23.0 dB (cold, sample 5).
The quad gates' phase (lo_iq, 12 samples, schematic) reaches 4.07 degrees at slow and 5.67 at cold,
2.41 degrees rms at cold, where the first chain gave at most 2.25. Before the first stage was
centred (R2 of the review below) it reached 6.13 degrees at cold, 3.18 rms, and run again with one
group's mismatch at a time those samples put 2.29 degrees rms in the first stages' NMOS, which was
held near its threshold with the stage's output resting at 0.22 V. Centred, the spread moves to
the first stages' PMOS (1.18) and the latches' data pairs (2.08), and the IF phase hardly changes,
because at cold the LO at the quad gates is still near a sine and its amplitude moves the IF phase
(R3). Sixteen attempts, a differential first stage among them, did not bring it down within 3.2 mA
(Design failures, Gate phase of the CMOS chain under mismatch), so iq_quadrature_mismatch,
iq_if_mismatch and iq_image_mismatch stay open in signoff/pending with these figures, and so does
iq_div_bias_current (Design failures, Divider bias current across corners). The next steps are
sharper edges at the quad gates at cold and larger latch data pairs paid for by the drivers.

Fresh review of the second LO chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain, its benches and its figures were given to a reviewer who had no part in them, with the
specification and the plan. It ran its cases on the design before the first stage was centred,
with signoff's benches and with copies of their decks (bias, LNA and IF buffers extracted, divider
and mixers on their schematics), and reported these.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - The quadrature rows under mismatch miss at cold: the gate phase reached 3.91 degrees and the
       IF phase 4.65 and 7.64 degrees in the first four samples, and neither row was in
       signoff/pending.
     - high
     - Both rows, and the image rejection beside them, are in signoff/pending with the figures of
       the 12 samples (The second LO chain as built).
     - lo_iq and if_iq at cold, 12 samples, in CI's configuration: at most 5.67 and 8.05 degrees.
   * - R2
     - The first stage rested off centre at the latch crossing, at 0.22 V at cold and 0.39 V at
       tt against the next inverter's trip point near 0.54 V, since its PMOS half was set from
       vsfl and its NMOS half from pref. With a weaker clock the LO collapsed: at -6 dBm the LO
       fell to 0.196 V at slow and 0.094 V at cold (4.96 GHz), and 8 of the 30 cold points gave
       under 0.45 V.
     - high
     - Mpi takes its gate from vbp as half of the first stage's PMOS, so the NMOS bias follows
       the PMOS half. The stage now rests at 0.51 to 0.54 V at every corner.
     - ``make divider-range`` and ``signoff sim runs/sweeps.toml divider --corner cold``:
       every one of the 30 points divides at tt, slow and cold, and the least LO is 0.819, 0.524
       and 0.581 V (doc/data/divider_range.csv for tt and slow).
   * - R3
     - At cold and slow the LO at the quad gates is near a sine: its slope at the crossing is 1.09
       and 1.05 times that of a sine of the same amplitude (1.37 at tt, 1.89 at fast), with 110 ps
       edges at the driver. So the LO amplitude still moves the IF phase, 0.041 degrees a mV at
       cold against 0.015 at fast (10 fF more on the I quad gates).
     - moderate
     - None yet. Sharper edges at cold need more driver current, which the 3.2 mA does not leave.
       The row iq_if_mismatch stays open.
     - Copies of if_iq at cold and fast with 10 fF on the I gates, outside CI.
   * - R4
     - margins_iq judges the quads at the LO crossing only. While the LO runs, the conducting quad
       device sits 0.12 V below Vdsat on average at fast and 0.025 V at tt.
     - low
     - None. The figures that depend on it hold at fast: 20.36 dB of gain and 0.073 dB of
       compression. The quads' row stays a crossing figure, as its text says.
     - conv_iq and comp_iq at fast.
   * - R5
     - signoff/pending, the README and doc/data/divider_range.csv still gave the first chain's
       figures.
     - low
     - iq_lo_swing left signoff/pending, and the README's table and the range table were made
       again on this chain.
     - conv_iq at every corner, ``make divider-range``.

The review also found, without a fault: the LO holds at least 0.609 V at the three crossings of
the specification's ranges, the first stage swings 0.015 to 0.968 V at ss, 1.08 V, 85 C with the
0 dBm clock, the LO's feedthrough to the IF at fast is 0.022 mV against a 10.6 mV IF, the start at
cold takes 74.9 ns and does not rest on the bench's 2 fF tie-break (75.4 ns without it), and the
divider divides at 4.70 GHz and -6 dBm at fast, where it free-runs at 3.1 GHz.
