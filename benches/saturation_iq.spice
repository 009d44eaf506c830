* Saturation probes of the pair: a bench copy of each device that must stay saturated
*
* The same probes as benches/saturation.spice, on iwafe_iq: each copy is driven through unity
* VCVSs from its device's terminals, so at the operating point its vdss is that of the device.
.include probes.spice

* LNA, one finger each, as in iwafe
xsat_m1 xfe.d1 xfe.xcore.xlna.g1 xfe.source 0 nsat w=4u l=0.13u ng=1
xsat_m2 xfe.lna_out vdd xfe.s2 0 nsat w=4u l=0.13u ng=1

* I mixer: input and mirror, quad at the LO crossing, tail sinks
xsat_m5i xfe.xcore.xmix.xmixi.na xfe.xcore.vcg xfe.xcore.xmix.xmixi.x 0 nsat w=35u l=0.13u ng=5
xsat_m1mi xfe.xcore.xmix.xmixi.x xfe.xcore.xmix.xmixi.gm 0 0 nsat w=35u l=0.13u ng=5
xsat_m2mi xfe.xcore.xmix.xmixi.nb xfe.xcore.xmix.xmixi.gm 0 0 nsat w=35u l=0.13u ng=5
xsat_mq1i xfe.xcore.mip xfe.xcore.xmix.xmixi.glp xfe.xcore.xmix.xmixi.ta 0 nsat w=15u l=0.13u ng=3
xsat_mq2i xfe.xcore.min xfe.xcore.xmix.xmixi.gln xfe.xcore.xmix.xmixi.ta 0 nsat w=15u l=0.13u ng=3
xsat_mq3i xfe.xcore.mip xfe.xcore.xmix.xmixi.gln xfe.xcore.xmix.xmixi.tb 0 nsat w=15u l=0.13u ng=3
xsat_mq4i xfe.xcore.min xfe.xcore.xmix.xmixi.glp xfe.xcore.xmix.xmixi.tb 0 nsat w=15u l=0.13u ng=3
xsat_mqai xfe.xcore.xmix.xmixi.ta xfe.xcore.vq xfe.xcore.xmix.xmixi.sa 0 nsat w=30u l=0.26u ng=6
xsat_mqbi xfe.xcore.xmix.xmixi.tb xfe.xcore.vq xfe.xcore.xmix.xmixi.sb 0 nsat w=30u l=0.26u ng=6

* Q mixer
xsat_m5q xfe.xcore.xmix.xmixq.na xfe.xcore.vcg xfe.xcore.xmix.xmixq.x 0 nsat w=35u l=0.13u ng=5
xsat_m1mq xfe.xcore.xmix.xmixq.x xfe.xcore.xmix.xmixq.gm 0 0 nsat w=35u l=0.13u ng=5
xsat_m2mq xfe.xcore.xmix.xmixq.nb xfe.xcore.xmix.xmixq.gm 0 0 nsat w=35u l=0.13u ng=5
xsat_mq1q xfe.xcore.mqp xfe.xcore.xmix.xmixq.glp xfe.xcore.xmix.xmixq.ta 0 nsat w=15u l=0.13u ng=3
xsat_mq2q xfe.xcore.mqn xfe.xcore.xmix.xmixq.gln xfe.xcore.xmix.xmixq.ta 0 nsat w=15u l=0.13u ng=3
xsat_mq3q xfe.xcore.mqp xfe.xcore.xmix.xmixq.gln xfe.xcore.xmix.xmixq.tb 0 nsat w=15u l=0.13u ng=3
xsat_mq4q xfe.xcore.mqn xfe.xcore.xmix.xmixq.glp xfe.xcore.xmix.xmixq.tb 0 nsat w=15u l=0.13u ng=3
xsat_mqaq xfe.xcore.xmix.xmixq.ta xfe.xcore.vq xfe.xcore.xmix.xmixq.sa 0 nsat w=30u l=0.26u ng=6
xsat_mqbq xfe.xcore.xmix.xmixq.tb xfe.xcore.vq xfe.xcore.xmix.xmixq.sb 0 nsat w=30u l=0.26u ng=6

* Followers and their sinks, both pairs
xsat_mspi vdd xfe.xcore.mip ifip 0 nsat w=100u l=0.5u ng=10
xsat_msni vdd xfe.xcore.min ifin 0 nsat w=100u l=0.5u ng=10
xsat_mkpi ifip xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5
xsat_mkni ifin xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5
xsat_mspq vdd xfe.xcore.mqp ifqp 0 nsat w=100u l=0.5u ng=10
xsat_msnq vdd xfe.xcore.mqn ifqn 0 nsat w=100u l=0.5u ng=10
xsat_mkpq ifqp xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5
xsat_mknq ifqn xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5

* Bias, as in iwafe
xsat_mn1 xfe.xcore.xbias.pb iref 0 0 nsat w=10u l=1u ng=2
xsat_mn2 xfe.xcore.xbias.pc iref 0 0 nsat w=10u l=1u ng=2
xsat_mnl xfe.xcore.vlo iref 0 0 nsat w=10u l=1u ng=2
xsat_mp0 xfe.xcore.xbias.pb xfe.xcore.xbias.pb vdd vdd psat w=60u l=1u ng=12
xsat_mpm xfe.xcore.xbias.pm xfe.xcore.xbias.pb vdd vdd psat w=60u l=1u ng=12
xsat_mpmc xfe.xcore.vmir xfe.xcore.xbias.pc xfe.xcore.xbias.pm vdd psat w=60u l=0.5u ng=12
xsat_mps xfe.xcore.xbias.ps xfe.xcore.xbias.pb vdd vdd psat w=60u l=1u ng=12
xsat_mpsc xfe.xcore.vsf xfe.xcore.xbias.pc xfe.xcore.xbias.ps vdd psat w=60u l=0.5u ng=12
xsat_mpq xfe.xcore.vq xfe.xcore.xbias.pb vdd vdd psat w=60u l=1u ng=12
xsat_mpg xfe.xcore.xbias.rg xfe.xcore.xbias.pb vdd vdd psat w=100u l=1u ng=20
xsat_mpv xfe.xcore.vcg xfe.xcore.xbias.pb vdd vdd psat w=60u l=1u ng=12

* Divider: its reference and replicas, the clock devices and the latch pairs at the crossing
xsat_mref xfe.xcore.xmix.xdiv.nref xfe.xcore.xmix.xdiv.vsfl 0 0 nsat w=5u l=0.5u ng=1
xsat_mcr xfe.xcore.xmix.xdiv.pref xfe.xcore.xmix.xdiv.vcas xfe.xcore.xmix.xdiv.nref 0 nsat w=60u l=0.13u ng=10
xsat_mbb xfe.xcore.xmix.xdiv.vbp xfe.xcore.xmix.xdiv.vsfl 0 0 nsat w=2.5u l=0.5u ng=1
xsat_mpc xfe.xcore.xmix.xdiv.vck xfe.xcore.xmix.xdiv.pref vdd vdd psat w=36.2u l=1u ng=9
xsat_mpi xfe.xcore.xmix.xdiv.vbn xfe.xcore.xmix.xdiv.vbp vdd vdd psat w=2u l=0.13u ng=1
xsat_mpb xfe.xcore.xmix.xdiv.vcas xfe.xcore.xmix.xdiv.pref vdd vdd psat w=4u l=1u ng=1
xsat_mtm xfe.xcore.xmix.xdiv.tm xfe.xcore.xmix.xdiv.ckp 0 0 nsat w=21u l=0.13u ng=7
xsat_mhm xfe.xcore.xmix.xdiv.hm xfe.xcore.xmix.xdiv.ckn 0 0 nsat w=15u l=0.13u ng=5
xsat_mts xfe.xcore.xmix.xdiv.ts xfe.xcore.xmix.xdiv.ckn 0 0 nsat w=21u l=0.13u ng=7
xsat_mhs xfe.xcore.xmix.xdiv.hs xfe.xcore.xmix.xdiv.ckp 0 0 nsat w=15u l=0.13u ng=5
xsat_md1 xfe.xcore.xmix.xdiv.mp xfe.xcore.xmix.xdiv.sp xfe.xcore.xmix.xdiv.tm 0 nsat w=12u l=0.13u ng=4
xsat_md2 xfe.xcore.xmix.xdiv.mn xfe.xcore.xmix.xdiv.sn xfe.xcore.xmix.xdiv.tm 0 nsat w=12u l=0.13u ng=4
xsat_sd1 xfe.xcore.xmix.xdiv.sn xfe.xcore.xmix.xdiv.mp xfe.xcore.xmix.xdiv.ts 0 nsat w=12u l=0.13u ng=4
xsat_sd2 xfe.xcore.xmix.xdiv.sp xfe.xcore.xmix.xdiv.mn xfe.xcore.xmix.xdiv.ts 0 nsat w=12u l=0.13u ng=4

* The LO drivers' first stages switch and need no margin. Their copies give the current they
* carry from the bias at the crossing.
xsat_mfnip xfe.xcore.xmix.xdiv.fo_ip xfe.xcore.xmix.xdiv.gn_ip 0 0 nsat w=2u l=0.13u ng=1
xsat_mfnin xfe.xcore.xmix.xdiv.fo_in xfe.xcore.xmix.xdiv.gn_in 0 0 nsat w=2u l=0.13u ng=1
xsat_mfnqp xfe.xcore.xmix.xdiv.fo_qp xfe.xcore.xmix.xdiv.gn_qp 0 0 nsat w=2u l=0.13u ng=1
xsat_mfnqn xfe.xcore.xmix.xdiv.fo_qn xfe.xcore.xmix.xdiv.gn_qn 0 0 nsat w=2u l=0.13u ng=1
