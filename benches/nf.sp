* iwafe LNA noise figure to lna_out, mixer attached, quad held in each LO state
.include netlist/iwafe.spice
.include benches/saturation.spice

* hold is the LO amplitude that reaches the quad gates
.param hold=0.42

vdd vdd 0 {vdd}
iref vdd iref 50u

* Noiseless source resistor, so inoise holds the front end alone
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50 noisy=0

vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

xfe vdd 0 iref rf lop lon ifp ifn iwafe

rif ifp ifn 2k
cif ifp ifn 2p

* The LO reaches the quad through coupling caps, so DC on lop and lon cannot
* hold it. We drive the gate nets directly, hold above and below vlo.
bhold_p xfe.xcore.xmix.glp 0 v = v(xfe.xcore.vlo) + {hold}
bhold_n xfe.xcore.xmix.gln 0 v = v(xfe.xcore.vlo) - {hold}

.control
let four_k_t0_rs = 4 * 1.380649e-23 * 290 * 50

* State 1: glp high, Mq1 and Mq4 on
op
let mq1_state1_ua = @n.xsat_mq1.xm.nsg13_lv_nmos[ids] * 1e6
let mq2_state1_ua = @n.xsat_mq2.xm.nsg13_lv_nmos[ids] * 1e6
let mq3_state1_ua = @n.xsat_mq3.xm.nsg13_lv_nmos[ids] * 1e6
let mq4_state1_ua = @n.xsat_mq4.xm.nsg13_lv_nmos[ids] * 1e6
print mq1_state1_ua mq2_state1_ua mq3_state1_ua mq4_state1_ua

* noise writes the spectrum plot, then the integrated plot on top of it
noise v(xfe.lna_out) vrf lin 5 2.40e9 2.48e9
setplot previous
let nf_state1_db = vecmax(10 * log10(1 + inoise_spectrum^2 / four_k_t0_rs))
print nf_state1_db
set state1_plot = $curplot

* State 2: gln high, Mq2 and Mq3 on
alterparam hold = -0.42
reset
op
let mq1_state2_ua = @n.xsat_mq1.xm.nsg13_lv_nmos[ids] * 1e6
let mq2_state2_ua = @n.xsat_mq2.xm.nsg13_lv_nmos[ids] * 1e6
let mq3_state2_ua = @n.xsat_mq3.xm.nsg13_lv_nmos[ids] * 1e6
let mq4_state2_ua = @n.xsat_mq4.xm.nsg13_lv_nmos[ids] * 1e6
print mq1_state2_ua mq2_state2_ua mq3_state2_ua mq4_state2_ua

noise v(xfe.lna_out) vrf lin 5 2.40e9 2.48e9
setplot previous
let nf_state2_db = vecmax(10 * log10(1 + inoise_spectrum^2 / four_k_t0_rs))
print nf_state2_db

* Worst of band and states
let nf_max_db = {$state1_plot}.nf_state1_db
if nf_state2_db > nf_max_db
  let nf_max_db = nf_state2_db
end
print nf_max_db
.endc
.end
