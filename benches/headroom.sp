lingm headroom: operating windows of unit 1 at its peak battery current
.param ton=1u cload=0.2p enable_low=0
* vd = -100 mV puts inp 50 mV below vcm, the peak of I_R1 on a 200 mVpp input
Vsp sp 0 0.45
Vsn sn 0 0.55
.include $ROOT/benches/lingm_fixture.inc
.save v(vdd) v(xdut.vref) v(xdut.x3.x1_tail) v(xdut.x3.x1_d1) v(xdut.x3.gp1) v(xdut.a1) v(xdut.x3.gn1) v(inp) v(outp) v(outn)

.control
set num_threads=1
tran 20n 41u 0 100n
meas tran vdd_end avg v(vdd) from=36u to=41u
meas tran vref_end avg v(xdut.vref) from=36u to=41u
meas tran tail_end avg v(xdut.x3.x1_tail) from=36u to=41u
meas tran d1_end avg v(xdut.x3.x1_d1) from=36u to=41u
meas tran gp_end avg v(xdut.x3.gp1) from=36u to=41u
meas tran a_end avg v(xdut.a1) from=36u to=41u
meas tran gn_end avg v(xdut.x3.gn1) from=36u to=41u
meas tran outn_end avg v(outn) from=36u to=41u
let vgs1_mv = 1e3*(a_end - tail_end)
let vsg3_mv = 1e3*(vdd_end - d1_end)
let vsg_mpb_mv = 1e3*(vdd_end - gp_end)
let vds_m1_mv = 1e3*(d1_end - tail_end)
let vds_m2_mv = 1e3*(gp_end - tail_end)
let vds_tail_mv = 1e3*tail_end
let vsd_mpb_mv = 1e3*(vdd_end - a_end)
let vgs_mnb_mv = 1e3*gn_end
let vsd_copy_mv = 1e3*(vdd_end - outn_end)
echo "vgs1_mv = $&vgs1_mv"
echo "vsg3_mv = $&vsg3_mv"
echo "vsg_mpb_mv = $&vsg_mpb_mv"
echo "vds_m1_mv = $&vds_m1_mv"
echo "vds_m2_mv = $&vds_m2_mv"
echo "vds_tail_mv = $&vds_tail_mv"
echo "vsd_mpb_mv = $&vsd_mpb_mv"
echo "vgs_mnb_mv = $&vgs_mnb_mv"
echo "vsd_copy_mv = $&vsd_copy_mv"
.endc
.end
