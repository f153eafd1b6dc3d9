* psd_pair_op: operating point of lockin_psd_pair with the LO static (LOIP, LOQP high; LOIN, LOQN low)
* Each switch then carries its side's whole 300 uA: the lowest switch source of the LO cycle outside the edges.
vdd vdd 0 {vdd}
ibps 0 ibpsd 10u
vloip loip 0 {vdd}
vloin loin 0 0
vloqp loqp 0 {vdd}
vloqn loqn 0 0
rrfp rfp 0 50
rrfn rfn 0 50
xdut vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
cgp iop 0 0.3p
cgn ion 0 0.3p
cgqp qop 0 0.3p
cgqn qon 0 0.3p
.control
set num_threads=1
save all @n.xdut.xti1.nsg13_lv_nmos[vds] @n.xdut.xti1.nsg13_lv_nmos[vdss] @n.xdut.xti1.nsg13_lv_nmos[ids] @n.xdut.xti1.nsg13_lv_nmos[gds]
save @n.xdut.xmi1.nsg13_lv_nmos[vds] @n.xdut.xmi1.nsg13_lv_nmos[vdss] @n.xdut.xmi1.nsg13_lv_nmos[gm] @n.xdut.xmi1.nsg13_lv_nmos[gmbs] @n.xdut.xmi1.nsg13_lv_nmos[ids] @n.xdut.xmi1.nsg13_lv_nmos[gds]
save @n.xdut.xsi1.nsg13_lv_nmos[vds] @n.xdut.xsi1.nsg13_lv_nmos[vdss] @n.xdut.xsi1.nsg13_lv_nmos[ids]
save @n.xdut.xmpr.nsg13_lv_pmos[vds] @n.xdut.xmpr.nsg13_lv_pmos[vdss]
save @n.xdut.xmcb.nsg13_lv_nmos[vds] @n.xdut.xmcb.nsg13_lv_nmos[vdss]
op
let idd_ma = -i(vdd)*1e3
print idd_ma
print v(iop) v(ion) v(qop) v(qon) v(xdut.vcmrf) v(xdut.xr) v(xdut.si1) v(xdut.ai) v(xdut.bi) v(ibpsd) v(xdut.nd)
print all
.endc
.end
