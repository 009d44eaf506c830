* iwafe headroom: saturation margin of every device that must stay saturated
.include netlist/iwafe.spice
.param prf=-50 rf_on=0
.include benches/drive.spice
.include benches/saturation.spice

.control
* Saturation margins, Vds - Vdsat, at the operating point (LO at its crossing, as it starts)
op
let m1_margin_v = @n.xsat_m1.xm.nsg13_lv_nmos[vds] - @n.xsat_m1.xm.nsg13_lv_nmos[vdss]
let m2_margin_v = @n.xsat_m2.xm.nsg13_lv_nmos[vds] - @n.xsat_m2.xm.nsg13_lv_nmos[vdss]
let m5_margin_v = @n.xsat_m5.xm.nsg13_lv_nmos[vds] - @n.xsat_m5.xm.nsg13_lv_nmos[vdss]
let m1m_margin_v = @n.xsat_m1m.xm.nsg13_lv_nmos[vds] - @n.xsat_m1m.xm.nsg13_lv_nmos[vdss]
let m2m_margin_v = @n.xsat_m2m.xm.nsg13_lv_nmos[vds] - @n.xsat_m2m.xm.nsg13_lv_nmos[vdss]
let mq1_margin_v = @n.xsat_mq1.xm.nsg13_lv_nmos[vds] - @n.xsat_mq1.xm.nsg13_lv_nmos[vdss]
let mq2_margin_v = @n.xsat_mq2.xm.nsg13_lv_nmos[vds] - @n.xsat_mq2.xm.nsg13_lv_nmos[vdss]
let mq3_margin_v = @n.xsat_mq3.xm.nsg13_lv_nmos[vds] - @n.xsat_mq3.xm.nsg13_lv_nmos[vdss]
let mq4_margin_v = @n.xsat_mq4.xm.nsg13_lv_nmos[vds] - @n.xsat_mq4.xm.nsg13_lv_nmos[vdss]
let mqa_margin_v = @n.xsat_mqa.xm.nsg13_lv_nmos[vds] - @n.xsat_mqa.xm.nsg13_lv_nmos[vdss]
let mqb_margin_v = @n.xsat_mqb.xm.nsg13_lv_nmos[vds] - @n.xsat_mqb.xm.nsg13_lv_nmos[vdss]
let msp_margin_v = @n.xsat_msp.xm.nsg13_lv_nmos[vds] - @n.xsat_msp.xm.nsg13_lv_nmos[vdss]
let msn_margin_v = @n.xsat_msn.xm.nsg13_lv_nmos[vds] - @n.xsat_msn.xm.nsg13_lv_nmos[vdss]
let mkp_margin_v = @n.xsat_mkp.xm.nsg13_lv_nmos[vds] - @n.xsat_mkp.xm.nsg13_lv_nmos[vdss]
let mkn_margin_v = @n.xsat_mkn.xm.nsg13_lv_nmos[vds] - @n.xsat_mkn.xm.nsg13_lv_nmos[vdss]
let mn1_margin_v = @n.xsat_mn1.xm.nsg13_lv_nmos[vds] - @n.xsat_mn1.xm.nsg13_lv_nmos[vdss]
let mn2_margin_v = @n.xsat_mn2.xm.nsg13_lv_nmos[vds] - @n.xsat_mn2.xm.nsg13_lv_nmos[vdss]
let mnl_margin_v = @n.xsat_mnl.xm.nsg13_lv_nmos[vds] - @n.xsat_mnl.xm.nsg13_lv_nmos[vdss]
let mp0_margin_v = abs(@n.xsat_mp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mp0.xm.nsg13_lv_pmos[vdss])
let mpm_margin_v = abs(@n.xsat_mpm.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpm.xm.nsg13_lv_pmos[vdss])
let mpmc_margin_v = abs(@n.xsat_mpmc.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpmc.xm.nsg13_lv_pmos[vdss])
let mpq_margin_v = abs(@n.xsat_mpq.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpq.xm.nsg13_lv_pmos[vdss])
let mps_margin_v = abs(@n.xsat_mps.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mps.xm.nsg13_lv_pmos[vdss])
let mpsc_margin_v = abs(@n.xsat_mpsc.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpsc.xm.nsg13_lv_pmos[vdss])
let mpg_margin_v = abs(@n.xsat_mpg.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpg.xm.nsg13_lv_pmos[vdss])
let mpv_margin_v = abs(@n.xsat_mpv.xm.nsg13_lv_pmos[vds]) - abs(@n.xsat_mpv.xm.nsg13_lv_pmos[vdss])
* benches/margins.tcl takes the least of these from margins.txt
shell rm -f margins.txt
print m1_margin_v m2_margin_v m5_margin_v m1m_margin_v m2m_margin_v mq1_margin_v mq2_margin_v mq3_margin_v >> margins.txt
print mq4_margin_v mqa_margin_v mqb_margin_v msp_margin_v msn_margin_v mkp_margin_v mkn_margin_v mn1_margin_v >> margins.txt
print mn2_margin_v mnl_margin_v mp0_margin_v mpm_margin_v mpmc_margin_v mpq_margin_v >> margins.txt
print mps_margin_v mpsc_margin_v mpg_margin_v mpv_margin_v >> margins.txt
let vlo_below_vdd_v = v(vdd) - v(xfe.xcore.vlo)
let vcg_below_vdd_v = v(vdd) - v(xfe.xcore.vcg)
let x_v = v(xfe.xcore.xmix.x)
let tail_v = v(xfe.xcore.xmix.ta)
let if_common_v = v(ifp)
let iref_v = v(iref)
print vlo_below_vdd_v vcg_below_vdd_v x_v tail_v if_common_v iref_v
.endc
.end
