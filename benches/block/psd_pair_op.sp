* psd_pair_op: operating point and small-signal figures of lockin_psd_pair with the LO static
* LOIP and LOQP at VDD, LOIN and LOQN at 0: each switch carries its side's whole 300 uA, the
* lowest switch source of the LO cycle outside the edges. The RF pins are driven differentially
* through 50 ohm per side (ac 1 V differential, source common mode at ground) for the input
* coupling and the static transconductance of the I cell.
vdd vdd 0 {vdd}
ibps 0 ibpsd 10u
vloip loip 0 {vdd}
vloin loin 0 0
vloqp loqp 0 {vdd}
vloqn loqn 0 0
vrfp rfp_s 0 dc 0 ac 0.5
vrfn rfn_s 0 dc 0 ac 0.5 180
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
xdut vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
cgip iop 0 0.3p
cgin ion 0 0.3p
cgqp qop 0 0.3p
cgqn qon 0 0.3p
* start the operating-point search near the replica solution (without it, and at ss_cold even
* with it, ngspice falls back to a transient op, which finds the same unique point)
.nodeset v(xdut.vcmrf)=0.75 v(xdut.npd)=0.7 v(ibpsd)=0.45
.control
set num_threads=1
save all
save @n.xdut.xti1.nsg13_lv_nmos[vds] @n.xdut.xti1.nsg13_lv_nmos[vdss] @n.xdut.xti1.nsg13_lv_nmos[ids] @n.xdut.xti1.nsg13_lv_nmos[gds]
save @n.xdut.xmi1.nsg13_lv_nmos[vds] @n.xdut.xmi1.nsg13_lv_nmos[vdss] @n.xdut.xmi1.nsg13_lv_nmos[gm] @n.xdut.xmi1.nsg13_lv_nmos[gmb] @n.xdut.xmi1.nsg13_lv_nmos[gds] @n.xdut.xmi1.nsg13_lv_nmos[ids]
save @n.xdut.xsi1.nsg13_lv_nmos[vds] @n.xdut.xsi1.nsg13_lv_nmos[vdss] @n.xdut.xsi1.nsg13_lv_nmos[ids]
save @n.xdut.xmpr.nsg13_lv_pmos[vds] @n.xdut.xmpr.nsg13_lv_pmos[vdss]
save @n.xdut.xmcb.nsg13_lv_nmos[vds] @n.xdut.xmcb.nsg13_lv_nmos[vdss]
op
let idd_static_ma = -1e3*i(vdd)
let out_cm = v(iop)
let out_drop = v(vdd)-v(iop)
let vcmrf = v(xdut.vcmrf)
let r_l = (v(vdd)-v(iop))/@n.xdut.xsi1.nsg13_lv_nmos[ids]
let tail_ua = 1e6*@n.xdut.xti1.nsg13_lv_nmos[ids]
let tail_margin = @n.xdut.xti1.nsg13_lv_nmos[vds]-@n.xdut.xti1.nsg13_lv_nmos[vdss]
let rf_margin = @n.xdut.xmi1.nsg13_lv_nmos[vds]-@n.xdut.xmi1.nsg13_lv_nmos[vdss]
let sw_margin = @n.xdut.xsi1.nsg13_lv_nmos[vds]-@n.xdut.xsi1.nsg13_lv_nmos[vdss]
let pmos_margin = @n.xdut.xmpr.nsg13_lv_pmos[vds]-@n.xdut.xmpr.nsg13_lv_pmos[vdss]
let tail_vds = @n.xdut.xti1.nsg13_lv_nmos[vds]
let rf_vds = @n.xdut.xmi1.nsg13_lv_nmos[vds]
let sw_vds = @n.xdut.xsi1.nsg13_lv_nmos[vds]
let rf_gm_ms = 1e3*@n.xdut.xmi1.nsg13_lv_nmos[gm]
let rf_gmb_ms = 1e3*@n.xdut.xmi1.nsg13_lv_nmos[gmb]
let rf_gds_ms = 1e3*@n.xdut.xmi1.nsg13_lv_nmos[gds]
let tail_gds_ms = 1e3*@n.xdut.xti1.nsg13_lv_nmos[gds]
print idd_static_ma out_cm out_drop vcmrf r_l tail_ua tail_vds rf_vds sw_vds tail_margin rf_margin sw_margin pmos_margin rf_gm_ms rf_gmb_ms rf_gds_ms tail_gds_ms
ac lin 1 1e6 1e6
let gm_stat = mag(v(iop)-v(ion))/mag(v(xdut.gp)-v(xdut.gn))
print gm_stat
ac lin 1 200e6 200e6
let coupling_200m = mag(v(xdut.gp)-v(xdut.gn))
print coupling_200m
.endc
.end
