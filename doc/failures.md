# Design failures

Each failure met while building the first cut, with its cause and the fix. All were seen on the
schematic.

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

With the kit's rfmode=1 the gate resistance is 40 ohm per instance, whatever the finger count, and
one instance of M1 cost 1.4 dB of noise figure. M1 and M2 are now four instances each.

## LNA replica current

A 1:48 replica fed with 3.6 mA / 48 = 75 uA gave only 3.30 mA in M1, because of the DC drop on Ls
and the replica's larger Vds. It is fed with 80 uA now, which gives 3.72 mA at typical.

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
