* iwafe_iq compression, both paths at -33 dBm against -50 dBm
.include netlist/iwafe_iq.spice
.param prf=-50 rf_on=1
.include benches/drive_iq.spice

* The start state: the master latch tipped by 0.1 V, since a balanced divider can stay balanced
.ic v(xfe.xcore.xmix.xdiv.mp)=0.85 v(xfe.xcore.xmix.xdiv.mn)=0.95

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* Each level writes its own file, removed first, so a failed run can't leave an old one behind
shell rm -f comp_iq_50.dat comp_iq_33.dat
tran 4.17p 48.4n 14.5n 8.33p
wrdata comp_iq_50.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
destroy all
alterparam prf=-33
reset
tran 4.17p 48.4n 14.5n 8.33p
wrdata comp_iq_33.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
