* iwafe_iq headroom: saturation margin of every device of the pair that must stay saturated
.include netlist/iwafe_iq.spice
.param prf=-50 rf_on=0
.include benches/drive_iq.spice
.include benches/saturation_iq.spice

.control
* Vds - Vdsat at the operating point: the clock at its mean, so the divider sits at its crossing
op
let m1_margin_v = @n.xsat_m1.xm.nsg13_lv_nmos[vds] - @n.xsat_m1.xm.nsg13_lv_nmos[vdss]
let m2_margin_v = @n.xsat_m2.xm.nsg13_lv_nmos[vds] - @n.xsat_m2.xm.nsg13_lv_nmos[vdss]
let m5i_margin_v = @n.xsat_m5i.xm.nsg13_lv_nmos[vds] - @n.xsat_m5i.xm.nsg13_lv_nmos[vdss]
let m1mi_margin_v = @n.xsat_m1mi.xm.nsg13_lv_nmos[vds] - @n.xsat_m1mi.xm.nsg13_lv_nmos[vdss]
let m2mi_margin_v = @n.xsat_m2mi.xm.nsg13_lv_nmos[vds] - @n.xsat_m2mi.xm.nsg13_lv_nmos[vdss]
let mq1i_margin_v = @n.xsat_mq1i.xm.nsg13_lv_nmos[vds] - @n.xsat_mq1i.xm.nsg13_lv_nmos[vdss]
let mq2i_margin_v = @n.xsat_mq2i.xm.nsg13_lv_nmos[vds] - @n.xsat_mq2i.xm.nsg13_lv_nmos[vdss]
let mq3i_margin_v = @n.xsat_mq3i.xm.nsg13_lv_nmos[vds] - @n.xsat_mq3i.xm.nsg13_lv_nmos[vdss]
let mq4i_margin_v = @n.xsat_mq4i.xm.nsg13_lv_nmos[vds] - @n.xsat_mq4i.xm.nsg13_lv_nmos[vdss]
let mqai_margin_v = @n.xsat_mqai.xm.nsg13_lv_nmos[vds] - @n.xsat_mqai.xm.nsg13_lv_nmos[vdss]
let mqbi_margin_v = @n.xsat_mqbi.xm.nsg13_lv_nmos[vds] - @n.xsat_mqbi.xm.nsg13_lv_nmos[vdss]
let m5q_margin_v = @n.xsat_m5q.xm.nsg13_lv_nmos[vds] - @n.xsat_m5q.xm.nsg13_lv_nmos[vdss]
let m1mq_margin_v = @n.xsat_m1mq.xm.nsg13_lv_nmos[vds] - @n.xsat_m1mq.xm.nsg13_lv_nmos[vdss]
let m2mq_margin_v = @n.xsat_m2mq.xm.nsg13_lv_nmos[vds] - @n.xsat_m2mq.xm.nsg13_lv_nmos[vdss]
let mq1q_margin_v = @n.xsat_mq1q.xm.nsg13_lv_nmos[vds] - @n.xsat_mq1q.xm.nsg13_lv_nmos[vdss]
let mq2q_margin_v = @n.xsat_mq2q.xm.nsg13_lv_nmos[vds] - @n.xsat_mq2q.xm.nsg13_lv_nmos[vdss]
let mq3q_margin_v = @n.xsat_mq3q.xm.nsg13_lv_nmos[vds] - @n.xsat_mq3q.xm.nsg13_lv_nmos[vdss]
let mq4q_margin_v = @n.xsat_mq4q.xm.nsg13_lv_nmos[vds] - @n.xsat_mq4q.xm.nsg13_lv_nmos[vdss]
let mqaq_margin_v = @n.xsat_mqaq.xm.nsg13_lv_nmos[vds] - @n.xsat_mqaq.xm.nsg13_lv_nmos[vdss]
let mqbq_margin_v = @n.xsat_mqbq.xm.nsg13_lv_nmos[vds] - @n.xsat_mqbq.xm.nsg13_lv_nmos[vdss]
let mspi_margin_v = @n.xsat_mspi.xm.nsg13_lv_nmos[vds] - @n.xsat_mspi.xm.nsg13_lv_nmos[vdss]
let msni_margin_v = @n.xsat_msni.xm.nsg13_lv_nmos[vds] - @n.xsat_msni.xm.nsg13_lv_nmos[vdss]
let mkpi_margin_v = @n.xsat_mkpi.xm.nsg13_lv_nmos[vds] - @n.xsat_mkpi.xm.nsg13_lv_nmos[vdss]
let mkni_margin_v = @n.xsat_mkni.xm.nsg13_lv_nmos[vds] - @n.xsat_mkni.xm.nsg13_lv_nmos[vdss]
let mspq_margin_v = @n.xsat_mspq.xm.nsg13_lv_nmos[vds] - @n.xsat_mspq.xm.nsg13_lv_nmos[vdss]
let msnq_margin_v = @n.xsat_msnq.xm.nsg13_lv_nmos[vds] - @n.xsat_msnq.xm.nsg13_lv_nmos[vdss]
let mkpq_margin_v = @n.xsat_mkpq.xm.nsg13_lv_nmos[vds] - @n.xsat_mkpq.xm.nsg13_lv_nmos[vdss]
let mknq_margin_v = @n.xsat_mknq.xm.nsg13_lv_nmos[vds] - @n.xsat_mknq.xm.nsg13_lv_nmos[vdss]
let mn1_margin_v = @n.xsat_mn1.xm.nsg13_lv_nmos[vds] - @n.xsat_mn1.xm.nsg13_lv_nmos[vdss]
let mn2_margin_v = @n.xsat_mn2.xm.nsg13_lv_nmos[vds] - @n.xsat_mn2.xm.nsg13_lv_nmos[vdss]
let mnl_margin_v = @n.xsat_mnl.xm.nsg13_lv_nmos[vds] - @n.xsat_mnl.xm.nsg13_lv_nmos[vdss]
let mp0_margin_v = abs(@n.xsat_mp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mp0.xm.nsg13_lv_pmos[vdss])
let mpm_margin_v = abs(@n.xsat_mpm.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpm.xm.nsg13_lv_pmos[vdss])
let mpmc_margin_v = abs(@n.xsat_mpmc.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpmc.xm.nsg13_lv_pmos[vdss])
let mps_margin_v = abs(@n.xsat_mps.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mps.xm.nsg13_lv_pmos[vdss])
let mpsc_margin_v = abs(@n.xsat_mpsc.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpsc.xm.nsg13_lv_pmos[vdss])
let mpq_margin_v = abs(@n.xsat_mpq.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpq.xm.nsg13_lv_pmos[vdss])
let mpg_margin_v = abs(@n.xsat_mpg.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpg.xm.nsg13_lv_pmos[vdss])
let mpv_margin_v = abs(@n.xsat_mpv.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpv.xm.nsg13_lv_pmos[vdss])
let mref_margin_v = @n.xsat_mref.xm.nsg13_lv_nmos[vds] - @n.xsat_mref.xm.nsg13_lv_nmos[vdss]
let mbb_margin_v = @n.xsat_mbb.xm.nsg13_lv_nmos[vds] - @n.xsat_mbb.xm.nsg13_lv_nmos[vdss]
let mcr_margin_v = @n.xsat_mcr.xm.nsg13_lv_nmos[vds] - @n.xsat_mcr.xm.nsg13_lv_nmos[vdss]
let mpb_margin_v = abs(@n.xsat_mpb.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpb.xm.nsg13_lv_pmos[vdss])
let mpc_margin_v = abs(@n.xsat_mpc.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpc.xm.nsg13_lv_pmos[vdss])
let mpi_margin_v = abs(@n.xsat_mpi.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpi.xm.nsg13_lv_pmos[vdss])
let mtm_margin_v = @n.xsat_mtm.xm.nsg13_lv_nmos[vds] - @n.xsat_mtm.xm.nsg13_lv_nmos[vdss]
let mhm_margin_v = @n.xsat_mhm.xm.nsg13_lv_nmos[vds] - @n.xsat_mhm.xm.nsg13_lv_nmos[vdss]
let mts_margin_v = @n.xsat_mts.xm.nsg13_lv_nmos[vds] - @n.xsat_mts.xm.nsg13_lv_nmos[vdss]
let mhs_margin_v = @n.xsat_mhs.xm.nsg13_lv_nmos[vds] - @n.xsat_mhs.xm.nsg13_lv_nmos[vdss]
let md1_margin_v = @n.xsat_md1.xm.nsg13_lv_nmos[vds] - @n.xsat_md1.xm.nsg13_lv_nmos[vdss]
let md2_margin_v = @n.xsat_md2.xm.nsg13_lv_nmos[vds] - @n.xsat_md2.xm.nsg13_lv_nmos[vdss]
let sd1_margin_v = @n.xsat_sd1.xm.nsg13_lv_nmos[vds] - @n.xsat_sd1.xm.nsg13_lv_nmos[vdss]
let sd2_margin_v = @n.xsat_sd2.xm.nsg13_lv_nmos[vds] - @n.xsat_sd2.xm.nsg13_lv_nmos[vdss]
* benches/margins.tcl takes the least of these from margins.txt
shell rm -f margins.txt
print m1_margin_v m2_margin_v m5i_margin_v m1mi_margin_v m2mi_margin_v mq1i_margin_v mq2i_margin_v mq3i_margin_v >> margins.txt
print mq4i_margin_v mqai_margin_v mqbi_margin_v m5q_margin_v m1mq_margin_v m2mq_margin_v mq1q_margin_v mq2q_margin_v >> margins.txt
print mq3q_margin_v mq4q_margin_v mqaq_margin_v mqbq_margin_v mspi_margin_v msni_margin_v mkpi_margin_v mkni_margin_v >> margins.txt
print mspq_margin_v msnq_margin_v mkpq_margin_v mknq_margin_v mn1_margin_v mn2_margin_v mnl_margin_v mp0_margin_v >> margins.txt
print mpm_margin_v mpmc_margin_v mps_margin_v mpsc_margin_v mpq_margin_v mpg_margin_v mpv_margin_v mref_margin_v >> margins.txt
print mbb_margin_v mpc_margin_v mpi_margin_v mtm_margin_v mhm_margin_v mts_margin_v mhs_margin_v >> margins.txt
print mcr_margin_v mpb_margin_v >> margins.txt
print md1_margin_v md2_margin_v sd1_margin_v sd2_margin_v >> margins.txt
* Divider current set from the bias at the crossing: its replicas, the clock devices and the LO
* drivers' first stages. The CMOS stages after them draw C V f and are left out.
let div_replica_a = @n.xsat_mref.xm.nsg13_lv_nmos[ids] + @n.xsat_mbb.xm.nsg13_lv_nmos[ids] + abs(@n.xsat_mpc.xm.nsg13_lv_pmos[ids]) + abs(@n.xsat_mpi.xm.nsg13_lv_pmos[ids]) + abs(@n.xsat_mpb.xm.nsg13_lv_pmos[ids])
let div_clock_a = @n.xsat_mtm.xm.nsg13_lv_nmos[ids] + @n.xsat_mhm.xm.nsg13_lv_nmos[ids] + @n.xsat_mts.xm.nsg13_lv_nmos[ids] + @n.xsat_mhs.xm.nsg13_lv_nmos[ids]
let div_first_a = @n.xsat_mfnip.xm.nsg13_lv_nmos[ids] + @n.xsat_mfnin.xm.nsg13_lv_nmos[ids] + @n.xsat_mfnqp.xm.nsg13_lv_nmos[ids] + @n.xsat_mfnqn.xm.nsg13_lv_nmos[ids]
let div_replica_ma = div_replica_a * 1000
let div_clock_ma = div_clock_a * 1000
let div_first_ma = div_first_a * 1000
let div_bias_ma = div_replica_ma + div_clock_ma + div_first_ma
let latch_common_v = v(xfe.xcore.xmix.xdiv.mp)
let driver_nmos_bias_v = v(xfe.xcore.xmix.xdiv.vbn)
let driver_pmos_bias_below_vdd_v = v(vdd) - v(xfe.xcore.xmix.xdiv.vbp)
print div_bias_ma div_replica_ma div_clock_ma div_first_ma latch_common_v driver_nmos_bias_v driver_pmos_bias_below_vdd_v
.endc
.end
