* iwafe_iq LNA noise figure to lna_out, both mixers attached, quads held in each LO state
.include netlist/iwafe_iq.spice

* hold_i and hold_q set the I and Q quad gates about vlo, 0.42 V being the LO amplitude there
.param hold_i=0.42 hold_q=0.42

vdd vdd 0 {vdd}
iref vdd iref 50u

* Noiseless source resistor, so inoise holds the front end alone
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50 noisy=0

rlo2p lo2p 0 50
rlo2n lo2n 0 50

xfe vdd 0 iref rf lo2p lo2n ifip ifin ifqp ifqn iwafe_iq

rifi ifip ifin 2k
cifi ifip ifin 2p
rifq ifqp ifqn 2k
cifq ifqp ifqn 2p

* Quad gate holds
* The LO reaches each quad through coupling caps, so the divider cannot hold
* it. We drive the gate nets directly, above and below vlo.
bhold_ip xfe.xcore.xmix.xmixi.glp 0 v = v(xfe.xcore.vlo) + {hold_i}
bhold_in xfe.xcore.xmix.xmixi.gln 0 v = v(xfe.xcore.vlo) - {hold_i}
bhold_qp xfe.xcore.xmix.xmixq.glp 0 v = v(xfe.xcore.vlo) + {hold_q}
bhold_qn xfe.xcore.xmix.xmixq.gln 0 v = v(xfe.xcore.vlo) - {hold_q}

.control
let four_k_t0_rs = 4 * 1.380649e-23 * 290 * 50
let nf_max_db = -1000
set worst_plot = $curplot

* The four states of a quadrature LO, in its order
foreach state 1 2 3 4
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
  reset

  * noise writes the spectrum plot, then the integrated plot on top of it
  noise v(xfe.lna_out) vrf lin 5 2.40e9 2.48e9
  setplot previous
  let nf_state_db_$state = vecmax(10 * log10(1 + inoise_spectrum^2 / four_k_t0_rs))
  print nf_state_db_$state

  * if cannot read another plot's vector, so the worst so far is copied here first
  let worst_so_far = {$worst_plot}.nf_max_db
  if nf_state_db_$state > worst_so_far
    let {$worst_plot}.nf_max_db = nf_state_db_$state
  end
end

setplot $worst_plot
print nf_max_db
.endc
.end
