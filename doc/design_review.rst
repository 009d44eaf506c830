Design review
=============

The plan of iwafe was reviewed before any circuit existed. The reviewers worked cases by hand
against the requirements and the plan, and each finding below was fixed in the plan before the
first cut was drawn. The table keeps each finding with the run that now covers it and what that run
gave on the first-cut schematic. Every figure here is from the schematic with estimated wire loads,
never from an extracted layout, because the core is not drawn yet.

Runs named in the table:

- ``signoff run signoff/iwafe.toml`` (CI), all four corners
- ``make review-runs``, the tail share at slow and the interstage step-up at every corner
- ``make crossings``, the shortest benches at the three crossings of the specification's ranges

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
   * - The LNA replica is 1:48 at 80 uA.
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
