lingm offset: input-referred offset at outp with vd = 0
.param ton=1u cload=0.2p enable_low=0
Vsp sp 0 0.5
Vsn sn 0 0.5
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(outn)

.control
set num_threads=1
tran 20n 61u 0 100n
meas tran outp_avg avg v(outp) from=51u to=61u
meas tran outn_avg avg v(outn) from=51u to=61u
* outp alone against the bench vcm, so a common-mode error of the copies counts too; R_L = R gives unity gain
let vos = (outp_avg - 0.5)*1000
let vos_outn = (0.5 - outn_avg)*1000
echo "vos_outn_mv = $&vos_outn"
echo "vos_mv = $&vos"
.endc
.end
