* loop_ptat: PTAT loop gain opened at the op-amp output VGP, PD low, code 32

.include benches/lib/loop.sp

* the cells of aroref, with xamp alone on vgp_amp
xcore a b z d1 d2 tail 0 aroref_core
xamp vdd 0 d1 d2 tail vbn vgp_amp a b wake aroref_amp
xctat vdd 0 a z vbn vgc aroref_ctat
xbias vdd 0 vgp vbn vbpc pdi pdb wake kick aroref_bias
xstart vdd 0 pd vgp vgc a vbpc pdi pdb kick aroref_startup
xmir vdd 0 vgp vgc vbpc a b z vref t0 t1 t2 t3 t4 t5 pdi pdb kick aroref_mirror

* break: 1 V in series towards the loads, then 1 A into the op-amp side
vbreak vgp vgp_amp dc 0 ac 1
ibreak 0 vgp_amp dc 0 ac 0

* The operating point comes from a transient of 100 us from the nodesets, without Newton
* iteration or gmin and source stepping, because stepping at some crossings ran the
* res_xhigh_po expression out of range or landed on a false point (VREF at 1.55 V).
.control
optran 0 0 0 100n 100u 0
save v(vref) v(b) v(xcore.e2) v(kick) v(vgp) i(vbreak)
op
set wr_vecnames
set wr_singlescale
wrdata loop_op.txt v(vref) v(b) v(xcore.e2) v(kick)
ac dec 20 1 10g
wrdata loop_voltage.txt v(vgp)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1 10g
wrdata loop_current.txt i(vbreak)
.endc
.end
