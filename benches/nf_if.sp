* iwafe front-end noise figure to the IF, estimated from held LO states
*
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. With the quad held in one LO state we
* take, by .noise, the density referred to the source EMF at the mixer output
* for the signal (2.40 GHz) and the image (2.34 GHz), and the noise at the IF
* (30 MHz) that needs no conversion. An .ac gives the image gain over the
* signal gain (r), and a transient as in conv gives the conversion gain from
* the EMF to the IF (G_c). benches/nf_if.tcl then forms
*   F_SSB = [4kT0Rs (1 + r^2) + in(2.40)^2 + r^2 in(2.34)^2 + out_direct^2 / G_c^2] / (4kT0Rs)
* and F_DSB = F_SSB / (1 + r^2), averaged over the two held states.
*
* The tail sinks reach the IF through the held switch, so they are counted in
* the direct term as well as in the RF terms, and the load noise at RF is in
* the RF terms too. Both make the estimate high. Noise folded down from the
* odd LO harmonics and the switches' own noise near the LO crossings are not
* in it. The IF load stands for the next stage, so it is made noiseless.

.include netlist/iwafe.spice

* hold is the LO amplitude that reaches the quad gates
.param prf=-50 rf_on=1 hold=0.42 hold_ohms=1
.include benches/drive.spice

* Quad gate holds
* The LO is AC coupled, so DC on lop and lon cannot hold the quad. The holds
* drive the gate nets through hold_ohms, which the transient raises to 1 Tohm
* to let the LO run.
bhold_p hold_p 0 v = v(xfe.xcore.vlo) + {hold}
bhold_n hold_n 0 v = v(xfe.xcore.vlo) - {hold}
rhold_p hold_p xfe.xcore.xmix.glp {hold_ohms} noisy=0
rhold_n hold_n xfe.xcore.xmix.gln {hold_ohms} noisy=0

.control
set wr_singlescale
set wr_vecnames
set signal_list = ( )
set image_list = ( )
set direct_list = ( )
set ratio_list = ( )

* Held states, glp high then gln high
foreach hold 0.42 -0.42
  alterparam hold = $hold
  reset

  * reset reloads the deck, so the noise settings go in again each time
  alter vrf acmag=1
  alter rrf noisy=0
  alter rif noisy=0

  * RF noise to the mixer output
  * noise writes the spectrum plot, then the integrated plot on top of it
  noise v(xfe.xcore.mixp, xfe.xcore.mixn) vrf lin 2 2.34e9 2.40e9
  setplot previous
  let image = inoise_spectrum[0]
  let signal = inoise_spectrum[1]
  set image_list = ( $image_list $&image )
  set signal_list = ( $signal_list $&signal )

  * Direct noise at the IF
  * Two points, since with one ngspice writes no integrated plot
  noise v(ifp, ifn) vrf lin 2 30e6 31e6
  setplot previous
  let direct = onoise_spectrum[0]
  set direct_list = ( $direct_list $&direct )

  * Image over signal gain
  * ac lin 2 returns a single point here, so take the ends of three
  ac lin 3 2.34e9 2.40e9
  let gain = mag(v(xfe.xcore.mixp) - v(xfe.xcore.mixn))
  let ratio = gain[0] / gain[2]
  set ratio_list = ( $ratio_list $&ratio )
end

setplot new
compose state values 1 2
compose inoise_signal values $signal_list
compose inoise_image values $image_list
compose onoise_direct values $direct_list
compose image_ratio values $ratio_list
print state inoise_signal inoise_image onoise_direct image_ratio
wrdata nf_if_held.dat inoise_signal inoise_image onoise_direct image_ratio

* Conversion gain, LO running
alterparam hold_ohms = 1e12
reset
option gear reltol=1e-4
save v(rf_source) v(ifp) v(ifn)
tran 4.17p 96.7n 29.5n 4.17p
wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)
.endc
.end
