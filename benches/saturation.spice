* Saturation probes of iwafe: a bench copy of each device that must stay saturated
.include probes.spice

* LNA, one finger each
xsat_m1 xfe.d1 xfe.xcore.xlna.g1 xfe.source 0 nsat w=4u l=0.13u ng=1
xsat_m2 xfe.lna_out vdd xfe.s2 0 nsat w=4u l=0.13u ng=1

* Mixer input and mirror
xsat_m5 xfe.xcore.xmix.na xfe.xcore.vcg xfe.xcore.xmix.x 0 nsat w=70u l=0.13u ng=10
xsat_m1m xfe.xcore.xmix.x xfe.xcore.xmix.gm 0 0 nsat w=70u l=0.13u ng=10
xsat_m2m xfe.xcore.xmix.nb xfe.xcore.xmix.gm 0 0 nsat w=70u l=0.13u ng=10

* Quad, at the LO crossing when the operating point is taken
xsat_mq1 xfe.xcore.mixp xfe.xcore.xmix.glp xfe.xcore.xmix.ta 0 nsat w=30u l=0.13u ng=6
xsat_mq2 xfe.xcore.mixn xfe.xcore.xmix.gln xfe.xcore.xmix.ta 0 nsat w=30u l=0.13u ng=6
xsat_mq3 xfe.xcore.mixp xfe.xcore.xmix.gln xfe.xcore.xmix.tb 0 nsat w=30u l=0.13u ng=6
xsat_mq4 xfe.xcore.mixn xfe.xcore.xmix.glp xfe.xcore.xmix.tb 0 nsat w=30u l=0.13u ng=6

* Tail sinks
xsat_mqa xfe.xcore.xmix.ta xfe.xcore.vq xfe.xcore.xmix.sa 0 nsat w=60u l=0.26u ng=12
xsat_mqb xfe.xcore.xmix.tb xfe.xcore.vq xfe.xcore.xmix.sb 0 nsat w=60u l=0.26u ng=12

* Followers and their sinks
xsat_msp vdd xfe.xcore.mixp ifp 0 nsat w=100u l=0.5u ng=10
xsat_msn vdd xfe.xcore.mixn ifn 0 nsat w=100u l=0.5u ng=10
xsat_mkp ifp xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5
xsat_mkn ifn xfe.xcore.vsf 0 0 nsat w=25u l=0.5u ng=5

* Bias: NMOS copies of iref, PMOS mirror and cascodes, replica sources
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
