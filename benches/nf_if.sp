* iwafe front-end noise figure to the IF, estimated from held LO states
*
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. With the quad held in either LO state,
* .noise gives the density at the mixer output at the signal (2.40 GHz) and
* image (2.34 GHz) frequencies, which the LO converts like the signal. With
* all four switches held off, nothing ahead of them reaches the outputs, so
* the same analysis gives the noise of the loads and followers alone: at RF it
* is taken off the converted terms, and at the IF (30 MHz) it is the noise that
* arrives without conversion. benches/nf_if.tcl adds these, so every generator
* counts once. Noise folded down from the odd LO harmonics and the switches'
* own noise near the LO crossings are not in it. The IF load stands for the
* next stage, so it is made noiseless.

.include netlist/iwafe.spice

* hold_p and hold_n set the quad gates about vlo, 0.42 V being the LO amplitude there
.param prf=-50 rf_on=1 hold_p=0.42 hold_n=-0.42 hold_ohms=1
.include benches/drive.spice
.include benches/saturation.spice

* Quad gate holds
* The LO is AC coupled, so DC on lop and lon cannot hold the quad. The holds
* drive the gate nets through hold_ohms, which the transient raises to 1 Tohm
* to let the LO run.
bhold_p hold_p 0 v = max(v(xfe.xcore.vlo) + {hold_p}, 0)
bhold_n hold_n 0 v = max(v(xfe.xcore.vlo) + {hold_n}, 0)
rhold_p hold_p xfe.xcore.xmix.glp {hold_ohms} noisy=0
rhold_n hold_n xfe.xcore.xmix.gln {hold_ohms} noisy=0

.control
set wr_singlescale
set wr_vecnames

* Held states: glp high, gln high, both off
* Each noise run writes the spectrum plot, then the integrated plot on top of it
foreach state 1 2 3
  if $state = 1
    alterparam hold_p = 0.42
    alterparam hold_n = -0.42
  end
  if $state = 2
    alterparam hold_p = -0.42
    alterparam hold_n = 0.42
  end
  * All off: the gates at vss, since two holds below vlo would pull it down through Rlp and Rln
  if $state = 3
    alterparam hold_p = -2
    alterparam hold_n = -2
  end
  reset
  alter vrf acmag=1
  alter rrf noisy=0
  alter rif noisy=0
  shell rm -f nf_if_rf_$state nf_if_if_$state

  noise v(xfe.xcore.mixp, xfe.xcore.mixn) vrf lin 2 2.34e9 2.40e9 1
  setplot previous
  wrdata nf_if_rf_$state all

  * Two points, since with one ngspice writes no integrated plot
  if $state = 3
    op
    let mq1_off_ua = @n.xsat_mq1.xm.nsg13_lv_nmos[ids] * 1e6
    let mq2_off_ua = @n.xsat_mq2.xm.nsg13_lv_nmos[ids] * 1e6
    let mq3_off_ua = @n.xsat_mq3.xm.nsg13_lv_nmos[ids] * 1e6
    let mq4_off_ua = @n.xsat_mq4.xm.nsg13_lv_nmos[ids] * 1e6
    print mq1_off_ua mq2_off_ua mq3_off_ua mq4_off_ua
    noise v(ifp, ifn) vrf lin 2 30e6 31e6 1
    setplot previous
    wrdata nf_if_if_$state all
  end
end

* Conversion gain, LO running
alterparam hold_ohms = 1e12
reset
option gear reltol=1e-4
save v(rf_source) v(ifp) v(ifn)
tran 4.17p 48.4n 14.5n 8.33p
wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)
.endc
.end
