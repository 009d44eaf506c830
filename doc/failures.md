# Design failures

Each failure met while building the front end, with its cause and the fix. Unless a note says
otherwise, it was seen on the schematic.

## M5's gate followed X

The first mixer run gave 1.85 mV of RF on tail A and 3.19 mV on tail B, so the CG half of the
micromixer delivered barely half the current of the mirror half. vcg came straight from the
diode-connected M5 replica, about 1.6 kohm, and Cgs5 dragged the gate along with X. A 1.4 pF MIM
on vcg (and on every other bias net) balanced the tails to 3.5 and 3.1 mV and raised the gain by
2 dB.

## Follower sinks starved

With the sink gates at a fixed 0.45 V and L = 1 um, the followers ran at 13 uA instead of 0.25 mA.
The long device's threshold had been guessed, not read. vsf now comes from a one-finger replica of
the sink, L = 0.5 um, fed with 50 uA, so the sinks carry 0.25 mA at every corner.

## Duplicate device name

ngspice stopped with "device already exists" because the load resistors XRLp and the LO bias
resistors XRlp differ only in case. The loads are now Rldp and Rldn.

## Conversion window outside the data

The post script refused the window because ngspice saved its first point 0.8 ps after the 30 ns
tstart. The transient now starts saving at 29.5 ns and the window still opens at 30 ns.

## xschem exit code 10

Netlisting the bias cell returned 10, which stopped make, although a netlist was written. The
port vcas was connected to nothing once the cascode gate moved to vdd. The port was removed.

## LNA stability margin

Without damping, mu fell to 1.03 to 1.08 because Ld and the M2 drain capacitance form a tank of
high Q at 6 to 8 GHz. A 372 ohm rppd across Ld (Rd) lifts mu to 1.35 and trims G_m to the budget.

## Gate resistance of the RF devices

With the kit's rfmode=1 a 12-finger instance carries about 40 ohm of gate resistance, whatever the
finger count, and a single instance of M1 cost 1.4 dB of noise figure. The first cut then wrote M1
and M2 each as one instance with m=4 (which the kit passes to PSP as mult), so 10.7 ohm per
device. The layout draws 48 fingers of 4 um, and extraction gives each finger its own rfmode
device of 74 ohm, 1.5 ohm per device. M1 and M2 are now written as the layout draws them, one
instance of 4 um with m=48, so the schematic and the extracted LNA carry the same gate resistance.

## LNA replica current

A 1:48 replica fed with 3.6 mA / 48 = 75 uA gave only 3.30 mA in M1, because of the DC drop on Ls
and the replica's larger Vds. The first cut fed it with 80 uA, which gave 3.72 mA at typical. Since
the mirror reference became a diode (see below), Mpg is 100 um against Mp0's 60 um, and M1 carries
3.96 mA at typical.

## ngspice analysis traps in the noise bench

`ac lin 2` returned a single point, a control-section `save` before `noise` aborted the analysis
while ngspice still exited 0, and a one-point `noise` wrote no integrated plot. The bench uses
three-point sweeps, saves nothing before `noise`, and always asks for two points or more.

## Bias sources for vcg and vlo in triode at cold

Once conv printed their margins, the PMOS sources of vcg and vlo sat 23 and 41 mV inside the
triode region at cold (Vds - Vdsat), because vcg and vlo come within 0.17 V of vdd there. The
PMOS mirror is now three times wider, the quad is 30 um so that it matches the vlo replica's
current density at the LO crossing, and the replica resistors are 5 kohm (vlo) and 5.5 kohm (vcg).
Both sources now have 27 to 28 mV of margin at cold.

## Front-end noise counted twice

The nf_if estimate added the noise that reaches the IF directly with the quad held to the noise
converted from RF. With a switch held on, the tail sinks' noise at 30 MHz reaches the loads, and
with a running LO it would be chopped up to the LO harmonics, so the sinks were counted twice.
The loads' noise at 2.4 GHz was also in the converted terms. The bench now holds all four switches
off for the direct term and takes that state's RF noise off the converted terms, so every
generator counts once. At tt the estimate fell from 8.54 to 7.15 dB SSB.

## Noise generator names with spaces

ngspice names some r3_cmc noise sources with spaces ("nr1_end 1 parasitic shot noise"), so the
header of a wrdata table had more words than the rows had fields. measure::read_columns now joins
header words that do not start a vector name onto the name before them.

## Tail sinks left no room for degeneration

The tail sinks made 19% of the front end's added noise at tt. Degenerating them needs about 0.13 V
more at the tails, and vlo came from a PMOS source that already sat 28 mV from triode at cold. vlo
now comes from vdd through Rlo, pulled down by a copy of iref, so the tails sit near 0.35 V at
cold and each sink carries 0.13 V on its 220 ohm Rsa or Rsb.

## A wider mirror source doubled its current

Mpv was made twice as wide to lower its Vdsat at cold, with its gate still on pb, so it mirrored
100 uA into the M5 replica and X rose to 0.5 V. It went back to 60 um and vcg came down with a
4.7 kohm Rc instead.

## Mirror devices at 20 mV over Vdsat

Once every saturated device was printed, the PMOS mirror devices under their cascodes showed only
16 to 27 mV of margin at every corner, because Mpc0 set the cascode gate barely a Vdsat below the
mirror. Mpc0 is now an eighth of Mp0. The cascodes of the vq and LNA replica sources then left
triode margin below zero at slow, since those replicas sit high, so those two sources lost their
cascodes.

## Device probes after extraction

The margin prints read @n.xfe.xcore.xmix.xm5.nsg13_lv_nmos[vds] and the like. Extraction renumbers
the devices and splits them into fingers, so the prints failed on the drawn IF buffer. The margins
bench now reads a bench copy of each device, driven from its terminals through unity VCVSs, and
the leaves label the inner nets it needs.

## ngspice variables in file names

`wrdata nf_if_rf_$state.dat` made ngspice look for a variable named state.dat. The files are now
named nf_if_rf_1 and so on, without an extension.

## Negative margins hidden by compose

The margins bench first built its vector with `compose margins values $&a $&b ...`. ngspice read
a negative value as a minus sign, so it was subtracted from the value before it: at ff, 1.08 V and
85 C, Mp0 at 0.079 V and Mp0c at -0.021 V came out as one element of 0.058 V, and the row read met.
A post script (benches/margins.tcl) now reads every margin from a table the deck prints and takes
the least, with tcltest cases that put a negative margin first and last.

## Reference cascode out of saturation at ff, 1.08 V, 85 C

In the low-voltage cascode reference, Mp0's Vsd and Mp0c's Vsd add up to Mp0's Vsg. At ff with
1.08 V and 85 C the PMOS threshold is low and Vsg left only 58 mV for both, so Mp0c sat 21 mV
inside triode (a crossing outside CI, masked by the compose fault above). Halving the pb row's
width, lengthening it to 2 um, or widening the cascodes each left a device below 50 mV somewhere.
Mp0 is now a plain diode and Mp0c is gone, which leaves every device 74 mV or more over Vdsat at
the seven corners. The cascoded copies no longer sit at the reference's Vds, so every branch
carries a few percent less current, and Mpg went from 96 to 100 um to give most of it back to the
LNA.

## Tie strips and guard rings without metal

The mixer's inner p+ tie strips (beside each quad row, by the sinks and by the input stage) had no
metal path to vss, and neither had the default guard rings of the LNA's Rd and Rg. LVS and
extraction merged them into vss through the substrate, so both passed. Counting only ties wired to
vss, the quad's N+ lay up to 46 um from a tie, against 20 um for LU.b. The strips are now strapped
to the vss rail (8.8 um at most), and Rd and Rg are drawn without guard rings.

## Extracted transients too slow for CI

The extracted leaves split every device into fingers, and one conversion transient of 96.7 ns at a
4.17 ps step limit took about 5 CPU-minutes, which put a CI run over 30 minutes. The transients now
settle for 15 ns and measure one IF period (79 LO periods) at an 8.33 ps step limit. On the
schematic at tt the gain moved by 0.007 dB against the long window.

## Front-end noise figure at slow

The stretch bound of 7 dB SSB on frontend_nf_ssb holds at tt, cold and fast and is missed at slow.
First the estimate was made to count every generator once (8.74 dB at slow, schematic). Then the
tail sinks were degenerated, which took them from 17% to 9% of the added noise (8.47 dB, extracted
leaves). The LNA alone sets a floor: with a noiseless mixer the SSB figure would be twice the LNA's
noise factor, 5.6 dB at slow, and the mixer, loads and followers would have to add less than a
third of what they add now. At slow the conversion gain from the source is 9.3 dB, against 12.2 dB
at tt, so the loads and followers weigh twice as much there. Closing the gap needs more gain at
slow, which the compression row and the headroom at cold leave little room for. It stays open.

## Model two-tone below the simulator's floor

The first model bench took its two tones at -50, -45 and -40 dBm a tone. At tt the IM3 products
at -50 and -45 dBm lay on a floor about 78 dB below the tones, so the fitted slopes were 2.9 for the
cascade and 1.6 for the LNA alone, and the LNA's intercept came out at +71 dBm. The floor was the
transient's own error at an 8.33 ps step limit, not the model. The model's two-tone runs now use a
2 ps step limit with reltol 1e-6, which puts the floor about 100 dB down, and levels of -40, -35
and -30 dBm, where the slopes are 3.03 (cascade) and 3.00 (LNA alone).

## One-point AC sweeps indexed as vectors

`ac lin 2 30e6 31e6` in the model bench gave one data row, so `zx[0]` failed as indexing a scalar.
ngspice went on past the error, and the bench then stopped on a missing printed value four
minutes later. The single-frequency runs are now `ac lin 1 f f` with scalars, and the bench fails
on any line of the log that reports an error or a vector that is not available.

## Tail fault too weak

The planted model fault first drew only Rsa and Rsb narrower, 1.5 um in place of 12 um. With the
replica unchanged, the tails fell to a fifth of their current (136 uA against 652 uA at tt), the
quad's source impedance rose, and more of the RF current went into Rpa and Rpb in place of the
quad. The mixer's intercept current only halved, and the model gave -19.8 dBm at tt and -17.1 dBm
at slow on the extracted leaves, so iip3_cascade still held. The fault now draws the sinks whole at
an eighth of their size, with Mqa and Mqb narrower too, which leaves each tail an eighth of its
current.

## LO swing at slow and cold

The pair's LO, the fundamental between the quad gates glp and gln, must be at least 0.45 V at every
corner. It falls short at slow and cold in every version of the divider's buffers so far, while tt
and fast sit at 0.53 to 0.66 V. At slow the rppd loads are at bcs, and the buffer's output pole
(its load against about 0.1 pF: the mixer's 0.3 pF coupling cap in series with the quad gates, the
wires and the buffer's own drain) lies near the LO frequency.

| attempt | buffer | slow (V) | cold (V) | power at tt (mW) |
|---|---|---|---|---|
| 1 | 1.0 mA into 730 ohm, 16 um pair, 0.1 pF input coupling | 0.404 | 0.403 | 13.9 |
| 2 | 1.35 mA into 520 ohm, hold clock devices 5 fingers | 0.423 | 0.437 | 14.7 |
| 3 | 1.55 mA into 520 ohm, latch current cut by a quarter with 1.27 times the latch loads | 0.409 | 0.411 | 14.9 |
| 4 | attempt 2 with a 20 um pair and 0.22 pF input coupling | 0.419 | 0.431 | 14.7 |
| 5 | attempt 4 with the buffer inputs' bias resistors halved to 10 kohm | 0.406 | 0.426 | 14.7 |

All are from `signoff sim signoff/iwafe.toml conv_iq` on the schematic divider and mixers. Attempt
4 gave the most swing, but its 0.22 pF input coupling with 20 kohm settled in 4.4 ns, so the LO
still moved by 0.35 dB across the window at fast and the IF phase error rose to 0.85 degrees at
cold. Attempt 5 settles in 2.2 ns (0.23 dB at fast, IF phase error at most 0.19 degrees) and is
the design as it stands. Attempt 3 showed that more buffer current does not help while the latch swing cannot
switch it fully, and it lost the buffer pair's margin at fast (15 mV), so it was taken back. The
power row at tt leaves no room for more current. The next step is a bias for the buffer tails that
follows the rppd corner (a current set by an rppd replica), which holds the swing where the loads
are low. The row stays open.

## Hold clock devices in triode at cold

With all four clock devices at 8 fingers, the hold pair (3 um, one finger each) carried nearly the
data pair's current on half its width, and its larger Vgs put its tail node 45 mV below the data
pair's. At cold the hold clock devices Mhm and Mhs had 30 mV of Vds - Vdsat, against the 50 mV that
iq_bias_margin asks (39 mV at slow, 11 mV at the ss 1.08 V 85 C crossing with wcs passives, in the
fresh review's operating points). With 5 fingers on the hold clock devices their margin is no longer
the least. The pair's least margin is then 0.074 V at cold, in the bias cell's mirror Mpm
(`signoff sim signoff/iwafe.toml margins_iq`, schematic divider and mixers).

## Start-up tie-break that decayed

The start-up bench first broke the divider's symmetry with 3 mV of .ic on one master output. The
.ic is taken at t = 0, where the supply is still 0 V, and the imbalance decayed through the load
before the supply was up: the master's differential fundamental was 2 uV at 5 ns and 6 pV at
45 ns at tt. Runs with and without it started at the same moment, so the result rested on the
simulator's round-off. The bench now puts 2 fF more on one master output, which the clock's common
mode turns into a differential kick while the supply rises.

## Short bench too long for CI

The first short bench ran the supply ramp and the quadrature in one 90 ns transient, about
100 CPU-seconds a run. The quadrature row runs at four corners, the mismatch row at 24 samples and
the planted fault at four corners again, which came to about 53 CPU-minutes. The quadrature,
mismatch and fault now run on the same circuit from its operating point, 20 ns a run, and the
supply ramp runs once a corner for div_startup (startup_iq).

## Latches driving the quads at 1.08 V

The second LO chain was first tried with no buffers: two CML latches of about 1.6 mA each with
660 ohm loads, 0.6 pF coupling to the quad gates and their currents copied from vsf. At cold the
latch's low level stops near 0.41 V, since the tail node under the data pair averages 0.12 to
0.15 V while running and 0.02 V at the crossing, and the clock devices are in triode (-0.27 V of
margin at cold). The LO was 0.421 V at cold and 0.447 V at slow, and the divider did not start at
slow in startup_iq. Wider clock devices, a cascoded reference and 760 ohm loads did not lift the
low level within 3.2 mA (760 ohm gave 0.38 V at cold). The candidate was dropped (branch figures in
the design review, Three candidates for the second LO chain).

## Buffer tails from an rppd replica

With the first buffers and a tail reference split into a fixed part and a part from an rppd
replica, the tails held I times R, and the LO at the quad gates reached 0.463 V at slow, but only
at 3.62 mA at tt against 3.2 mA. A first replica (vsf less a Vgs, across 6 kohm) lowered the tail
current at cold by 29%, and separate I and Q replicas gave 4.9 degrees of gate phase at cold. At
3.2 mA the slow LO fell to about 0.436 V, because the latches, whose current follows their clock
devices and the supply, set the swing the buffers can switch. The candidate was not chosen.

## CMOS LO chain with two inversions

The first CMOS chain had an AC-coupled first stage and a driver on each LO line, with 54 fF of
coupling to the quad gates. The latches swing only about 0.19 V a side at slow, so the first
stage's output ratioed between its devices (0.04 to 0.86 V) and the driver was slew-limited: the
LO was 0.286 V at slow and 0.339 V at cold. Doubling the devices lifted the nominal LO to 0.51 V at
slow, but under mismatch it fell to 0.36 V and the gate phase reached 5.5 degrees at cold, since an
amplitude set by slew follows every device's offset. A restoring inverter between the two stages
gives full levels, and 0.15 pF coupling gives the gates two thirds of the driver's swing.

## Mixer input mirror at 0.26 um

The shares of the IF phase error put a quarter of its variance in the mixer input stages, and a
run with only M1m and M2m mismatched gave 1.69 degrees of sigma at cold (12 samples, first LO chain,
schematic leaves), against 0.05 degrees for M5 and 0.02 for Cc, Cm, Rm, Rpa and Rpb. At 0.13 um
the 2 nm length mismatch moves the threshold through the short-channel roll-off, so the length
helps more than the area. The pair's M1m and M2m take their current from vmir, set by a replica at
0.13 um in the bias cell, so a longer device at the same width carries a different current:

| M1m and M2m | mirror sigma at cold (deg) | gain tt / slow (dB) | pair at tt (mW) |
|---|---|---|---|
| 35/0.13 um (the design) | 1.69 | 19.2 / 15.8 | 14.72 |
| 54/0.2 um | 0.93 | not run | not run |
| 29/0.26 um | 0.26 | 19.17 / 15.30 | 15.65 |
| 16/0.26 um | 0.59 | 17.95 / 13.83 | 14.73 |

At 16 um the current is back where it was, but at four times the overdrive the mirror's gm halves
and the gain at slow misses 14 dB. At 29 um the gain holds and the pair draws 0.93 mW more, which
the 13.5 mW budget at tt does not leave. The input stage stays at 35/0.13 um. The mirror sigmas
come from a copy of the shares bench with the mirror's mismatch alone, and the gain and power from
`signoff sim signoff/iwafe.toml conv_iq --corner slow,tt --schematic`, all on the first LO chain.

## Divider bias current across corners

The divider current set from the bias (margins_iq's div_bias_ma) must stay within 15% of its tt
value, 0.968 mA. It misses at cold and fast, and the row iq_div_bias_current stays open. Three
things move it. The vsf branch of the bias cell carries 53.4 uA at tt, 48.5 uA at cold (-9.3%) and
56.7 uA at fast (+6%). The reference used to add its own Vds error on top, since Mref's drain sat
at vdd less a PMOS Vsg (0.40 V at cold, 0.69 V at fast, against 0.45 to 0.50 V on the vsf replica).
The clock devices then carry 21.3 times their replica's current at tt, 17.9 times at cold and 22.9
times at fast, because their drains sit near 0.2 V at cold while the diode replica Mrc sits at 0.6 V.

| attempt | reference | tt (mA) | slow | cold | fast |
|---|---|---|---|---|---|
| 0 | Mref straight into a 0.5 um PMOS diode | 0.970 | -17.9% | -27.9% | +20.9% |
| 1 | Mref cascoded, its gate from one long diode fed by the mirror | 0.166 | 0.030 mA | 0.006 mA | 0.309 mA |
| 2 | a first two-diode cascode bias with an rppd from vdd into the cascode's source, to take off a share that follows vdd | 1.188 | -16.6% | -24.2% | +15.0% |
| 3 | Mref cascoded from a two-diode stack with a start-up leak, 1 um mirrors | 0.968 | -14.5% | -22.9% | +16.2% |
| 4 | attempt 3 with three quarters of the reference from an NMOS on vcas into an rppd | 0.875 | -12.7% | -11.3% | +14.5% |

Attempt 3 is the design. Its Mref now copies the vsf branch within 2% at every corner, and the
replicas carry their former tt currents. Attempt 1 settled in a low-current state at every corner,
which the two-diode stack and the leak remove. In attempt 2 the resistor's drop falls with the
supply about as fast as the vsf branch's current does, so nothing was gained. Attempt 4 follows the
threshold and stays within 15% of its own tt value, but it is a threshold reference rather than a
copy of vsf, and it drives the clock devices harder at cold, where the hold clock devices fall to
30 mV of Vds - Vdsat against the 50 mV of iq_bias_margin. With the present latch the clock devices
reach that limit near 0.48 mA at cold, while the window needs at least that much there even with
the other parts held within 5%, so the reference alone cannot close the row. Attempts 0 and 3 are
from `signoff sim signoff/iwafe.toml margins_iq --corner tt,slow,cold,fast --schematic`, and the
others from the same deck with the reference changed by hand.

Once the LO drivers' first stages took their NMOS bias from their PMOS half (Gate phase of the CMOS
chain under mismatch, attempt 14) and Mcs went to 1.5 um (Reference cascode at the ff, 1.08 V,
85 C crossing), the part read 0.941 mA at tt, 0.796 mA at slow (-15.4%), 0.691 mA at cold (-26.5%)
and 1.104 mA at fast (+17.3%), since the first stages now follow the vsfl copy through Mbb and
their PMOS alone (margins_iq on the four corners).

## Gate phase of the CMOS chain under mismatch

With the CMOS drivers the quad gates' phase under mismatch reached 4.60 degrees at cold against
the bound of 3 (iq_quadrature_mismatch, 12 samples), and the IF phase 3.53 degrees. A 10 mV offset
at tt moved the gate phase by 0.91 degrees in a latch data device, 0.62 in a first-stage NMOS and
0.43 in a first-stage PMOS. The runs below are `signoff sim signoff/iwafe.toml lo_iq --samples 12
--schematic` at cold, on copies of the divider.

| attempt | change | most of 12 at cold (deg) | divider at tt (mA) |
|---|---|---|---|
| 1 | first stage four times the area at 0.26 um | the chain stopped switching (LO 0.012 V) | |
| 2 | small cross-coupled inverters between the complementary first stages | 5.76 | 3.25 |
| 3 | first stage twice as wide | 6.67 | 3.15 |
| 4 | latch loads 2 um wide in place of 0.5 um | 3.61 | |
| 5 | 4 with the data and hold pairs twice as wide | 3.04 | 3.29 |
| 6 | 5 with the data pairs' clock devices at 7 fingers, 0.1 pF LO coupling, 3.5/7 um drivers | 2.28 | 3.15 |

Attempt 2 added devices, so its samples are other draws. Alone, the mismatch of the divider's
resistors gave 1.8 degrees rms at cold: the latch loads of 0.5 um were the largest single term,
through the 0.01 um width mismatch. Attempt 6 is the design. It gives 1.91 degrees at slow and 2.28
at cold, and the IF phase under mismatch at cold improved to 3.14 degrees on the schematic leaves.

Once the divider's reference gained its cascode devices, every sample drew other numbers. With the
sizes of attempt 6 unchanged, 12 samples gave at most 4.05 degrees at slow and 6.13 at cold, 2.18,
2.56, 0.20, 3.91, 5.62, 0.31, 3.77, 1.03, 0.98, 1.90, 2.34 and 6.13 at cold, 3.18 degrees rms. The
2.28 of attempt 6 was a lucky draw. To find the term, the cold samples were run again with the
mismatch of one group of the divider's devices at a time (the others and the bias cell nominal):

| group | rms of 12 at cold (deg) |
|---|---|
| first-stage NMOS (Mfn) | 2.29 |
| first-stage PMOS (Mfp) | 0.32 |
| restoring inverters (Mmp, Mmn) | 0.60 |
| drivers (Mdp, Mdn) | 0.47 |
| first-stage coupling and bias resistors | 0.05 |
| latch data pairs (Md1, Md2, Sd1, Sd2) | 1.44 |
| latch hold pairs | 0.57 |
| latch loads | 0.23 |
| clock devices | 0.28 |
| both half mixers | 0.23 |

The first-stage NMOS carries most of it. Its gate is held near its threshold by the Mrn replica, so
the stage switches where its NMOS and PMOS currents cross, and an NMOS offset moves that point
along the latch's edge (about 4.3 V/ns at cold). The further attempts, on the same draws:

| attempt | change | LO at slow / cold (V) | most of 12, slow / cold (deg) | divider at tt (mA) |
|---|---|---|---|---|
| 7 | first stage twice as wide at 0.13 um, replicas as they were (twice the current) | 0.624 / 0.648 | 2.97 / 4.90 | 3.21 |
| 8 | 7 with the restoring inverters twice as wide | 0.638 / 0.647 | 3.85 / 5.02 | 3.37 |
| 9 | first stage four times the area at 0.26 um, its replicas at 0.26 um, coupling caps 8.5 um square | 0.486 / 0.158 | not run | 3.10 |
| 10 | NMOS alone four times the area at 0.26 um with its replica | 0.600 / 0.518 | not run / 6.66 | 3.14 |
| 11 | NMOS alone four times as wide at 0.13 um with its replica | 0.422 / 0.122 | not run | 3.14 |
| 12 | NMOS alone twice as wide, replica as it was | 0.344 / 0.092 | 4.89 / 26.3 | 3.16 |
| 13 | a differential first stage: NMOS pair on a tail from vbn into a PMOS mirror | 0.004 / 0.003 | not run | 2.92 |

More area at the same current puts the NMOS deeper into weak inversion, and at cold the chain
stops. More current helps (attempt 7) but costs the 3.2 mA, and an NMOS stronger than its PMOS
(attempt 12) leaves the stage's resting point at a rail. The differential stage's output rests at
vdd less the mirror's Vsg (0.35 V at cold), below the next inverter's threshold, and slews only
0.6 V in half an LO period. Resized (mirror 8/0.13 um, pair 8/0.13 um, twice the tail) it reached
0.525 V at cold but 0.267 V at slow, at 3.54 mA. None of them is kept. To bring the row's rms to
about 1 degree, the first stage would need about ten times the NMOS area at its present current, or
a first stage whose switching point does not rest on one device's threshold. The row stays open.
The runs are `signoff sim signoff/iwafe.toml lo_iq` (slow and cold, 12 samples, and the four
corners without mismatch) on copies of the divider netlist, and the group runs are the same cold
samples with mm_ok=0 on every other device.

A review of the chain then found the first stage off centre: at the latch crossing its output
rested at 0.22 V at cold, 0.30 V at slow and 0.39 V at tt, against the restoring inverter's trip
point near 0.54 V, because its PMOS half was biased from vsfl (Mbb into Mrp) and its NMOS half from
pref (Mpi into Mrn), and the two did not track. Mpi now takes its gate from vbp, as half of the
first stage's PMOS, so Mrn carries what the PMOS half does and the stage rests at 0.51, 0.51, 0.54
and 0.52 V at tt, slow, cold and fast (margins_iq's operating point, read by hand). On the same
draws:

| attempt | change | LO at slow / cold (V) | most of 12, slow / cold (deg) | divider at tt (mA) |
|---|---|---|---|---|
| 14 | Mpi from vbp, 2/0.13 um (the design) | 0.611 / 0.632 | 4.07 / 5.68 | 3.15 |
| 15 | 14 with the latches' data pairs twice as wide | 0.606 / 0.615 | 3.91 / 5.62 | 3.21 |
| 16 | 14 with the first stage's PMOS and its replicas twice as wide | 0.526 / 0.456 | 3.57 / 5.26 | 3.15 |

Centred, the stage puts less of the spread in its NMOS (0.90 degrees rms at cold against 2.29) and
more in its PMOS (1.18) and in the latches' data pairs (2.08), so the rest is spread over many
devices. Attempt 14 brings the cold rms from 3.18 to 2.41 degrees and three samples of 24 over the
bound in place of seven, and it is kept. Its first stages follow the vsfl copy alone, so the
bias-set current now spreads -15.5% at slow (Design failures, Divider bias current across corners).

## Reference cascode at the ff, 1.08 V, 85 C crossing

`make crossings` found the divider's Mref 2.4 mV over Vdsat at ff, 1.08 V, 85 C with bcs passives,
against the 50 mV of iq_bias_margin, while the four corners held at least 57 mV (Mpb at cold).
Mref's drain sits at vcas less Mcr's Vgs, and vcas is the drop of the two-diode stack Mcb and Mcs
at 3 uA. A longer Mcs lifts vcas, which gives Mref room at ff and hot but takes it from Mpb, whose
drain is vcas, at cold and 1.08 V:

| Mcs | Mref at the ff crossing (mV) | least of the four corners (mV) |
|---|---|---|
| 4/0.5 um | 2.4 | 56.7 (Mpb, cold) |
| 4/1 um | 10.9 | 68.8 |
| 4/1.5 um (the design) | 24.8 | 67.5 (Mpb, cold) |
| 3/1.5 um | 47.7 | 47.4 |
| 2/2 um | 75.8 | 10.9 |

No length holds both at 50 mV, since the stack follows the NMOS threshold while the two drains
need room that follows the supply and the PMOS. 4/1.5 um is the design. The crossing corners are
not rows of the specification, so nothing is open in signoff/pending; the figures are from
`signoff sim runs/crossings.toml margins_iq` and `signoff sim signoff/iwafe.toml margins_iq` on
copies of the divider netlist.
