* iwafe LNA noise figure to lna_out from 2.3 to 2.6 GHz, mixer attached, quad held in each LO state
.include netlist/iwafe.spice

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

* The LO reaches the quad through coupling caps, so the gate nets are held directly, above and below vlo
bhold_p xfe.xcore.xmix.glp 0 v = v(xfe.xcore.vlo) + {hold}
bhold_n xfe.xcore.xmix.gln 0 v = v(xfe.xcore.vlo) - {hold}

.control
set wr_singlescale
set wr_vecnames

* First state: glp high. noise leaves its integrated plot on top of the spectrum.
noise v(xfe.lna_out) vrf lin 31 2.3e9 2.6e9
setplot previous
wrdata sweep_band_noise_1.dat inoise_spectrum

* Second state: gln high
alterparam hold = -0.42
reset
noise v(xfe.lna_out) vrf lin 31 2.3e9 2.6e9
setplot previous
wrdata sweep_band_noise_2.dat inoise_spectrum
.endc
.end
