* loop_ctat: CTAT loop gain opened at the amplifier output VGC, PD low, code 32

.include benches/lib/loop.sp

* the cells of aroref, with xctat alone on vgc_ota
xcore a b z d1 d2 tail 0 aroref_core
xamp vdd 0 d1 d2 tail vbn vgp a b wake aroref_amp
xctat vdd 0 a z vbn vgc_ota aroref_ctat
xbias vdd 0 vgp vbn vbpc pdi pdb wake kick aroref_bias
xstart vdd 0 pd vgp vgc a vbpc pdi pdb kick aroref_startup
xmir vdd 0 vgp vgc vbpc a b z vref t0 t1 t2 t3 t4 t5 pdi pdb kick aroref_mirror

* break: 1 V in series towards the loads, then 1 A into the amplifier side
vbreak vgc vgc_ota dc 0 ac 1
ibreak 0 vgc_ota dc 0 ac 0

* The operating point comes from a transient of 100 us from the nodesets, without Newton
* iteration or gmin and source stepping, because stepping at some crossings ran the
* res_xhigh_po expression out of range or landed on a false point (VREF at 1.55 V).
.control
optran 0 0 0 100n 100u 0
save v(vref) v(b) v(xcore.e2) v(kick) v(vgc) i(vbreak)
op
set wr_vecnames
set wr_singlescale
wrdata loop_op.txt v(vref) v(b) v(xcore.e2) v(kick)
ac dec 20 1 10g
wrdata loop_voltage.txt v(vgc)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1 10g
wrdata loop_current.txt i(vbreak)
.endc
.end
