* iwafe_iq front-end noise figure after ideal I/Q combining, estimated from held LO states
*
* An estimate by the single front end's nf_if method, since ngspice has no
* periodic noise analysis. Noise folded down from the odd LO harmonics, the
* switches' own noise near the LO crossings and the divider's phase noise
* are not in it.

.include netlist/iwafe_iq.spice

* hold_i and hold_q set the quad gates 0.42 V about vlo, as the single front end's bench does
* off lowers every gate, and lo_amp is the bench LO at the gates for the conversion transient
.param prf=-50 hold_i=0.42 hold_q=0.42 off=0 lo_amp=0
.param frf=2.40e9 flo=2.37e9
.param tlo={1/flo} edge=60p
.param ars={sqrt(8*50*1e-3*pow(10, prf/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vrf rf_source 0 dc 0 ac 1 sin(0 {ars} {frf})
rrf rf_source rf 50

* No clock: the bench drives the quad gates itself
rlo2p lo2p 0 50
rlo2n lo2n 0 50

xfe vdd 0 iref rf lo2p lo2n ifip ifin ifqp ifqn iwafe_iq

rifi ifip ifin 2k
cifi ifip ifin 2p
rifq ifqp ifqn 2k
cifq ifqp ifqn 2p

* Bench LO, unit trapezoids, Q a quarter period behind I
* At 0.33 V and 60 ps edges it matches the single front end's quad gates at
* tt (0.40 V fundamental, 0.33 V peak). The gain follows the gate swing: the
* single front end lost 1.5 dB with 0.42 V. Both start at their mean.
vlo_i lo_i 0 pwl(0 0 {edge/2} 1 {tlo/2-edge/2} 1 {tlo/2+edge/2} -1 {tlo-edge/2} -1 {tlo} 0) r=0
vlo_q lo_q 0 pwl(0 0 {edge/2} 1 {tlo/2-edge/2} 1 {tlo/2+edge/2} -1 {tlo-edge/2} -1 {tlo} 0) r=0 td={tlo/4}

* Quad gate drive
* The LO is AC coupled inside each mixer, so the divider cannot hold a quad.
* The gate nets are driven directly instead: held about vlo for .noise, or
* switched by the bench LO for the conversion transient.
bhold_ip xfe.xcore.xmix.xmixi.glp 0 v = max(v(xfe.xcore.vlo) - {off} + {hold_i} + {lo_amp} * v(lo_i), 0)
bhold_in xfe.xcore.xmix.xmixi.gln 0 v = max(v(xfe.xcore.vlo) - {off} - {hold_i} - {lo_amp} * v(lo_i), 0)
bhold_qp xfe.xcore.xmix.xmixq.glp 0 v = max(v(xfe.xcore.vlo) - {off} + {hold_q} + {lo_amp} * v(lo_q), 0)
bhold_qn xfe.xcore.xmix.xmixq.gln 0 v = max(v(xfe.xcore.vlo) - {off} - {hold_q} - {lo_amp} * v(lo_q), 0)

.control
set wr_singlescale
set wr_vecnames

* The four held states of a quadrature LO in its order, then all off
* With all off, only the loads and followers reach the outputs. The IF loads
* stand for the next stage, so they are noiseless.
* Each noise run writes the spectrum plot, then the integrated plot on top of it
foreach state 1 2 3 4 0
  if $state = 1
    alterparam hold_i = 0.42
    alterparam hold_q = 0.42
  end
  if $state = 2
    alterparam hold_i = -0.42
    alterparam hold_q = 0.42
  end
  if $state = 3
    alterparam hold_i = -0.42
    alterparam hold_q = -0.42
  end
  if $state = 4
    alterparam hold_i = 0.42
    alterparam hold_q = -0.42
  end
  * State 0 is all off, every gate at vss
  if $state = 0
    alterparam hold_i = 0
    alterparam hold_q = 0
    alterparam off = 2
  end
  reset
  alter rrf noisy=0
  alter rifi noisy=0
  alter rifq noisy=0

  foreach path i q
    shell rm -f nf_if_iq_rf_{$state}_{$path} nf_if_iq_if_{$state}_{$path}
    noise v(xfe.xcore.m{$path}p, xfe.xcore.m{$path}n) vrf lin 2 2.34e9 2.40e9 1
    setplot previous
    wrdata nf_if_iq_rf_{$state}_{$path} all

    * Two points, since with one ngspice writes no integrated plot
    if $state = 0
      noise v(if{$path}p, if{$path}n) vrf lin 2 30e6 31e6 1
      setplot previous
      wrdata nf_if_iq_if_{$state}_{$path} all
    end
  end
end

* Conversion gain of both paths, bench LO at the gates
alterparam hold_i = 0
alterparam hold_q = 0
alterparam off = 0
alterparam lo_amp = 0.33
reset
option gear reltol=1e-4
shell rm -f nf_if_iq_conv.dat
save v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)

* 5 ns of settling, enough with the gates driven directly, then one whole IF period
tran 4.17p 38.4n 4.5n 8.33p
wrdata nf_if_iq_conv.dat v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
