lingm power: enabled supply power with the reference counted from vdd
.param ton=1u cload=0.2p enable_low=0
Vsp sp 0 0.5
Vsn sn 0 0.5
.include $ROOT/benches/lingm_fixture.inc
.save i(vdd) v(vdd)

.control
set num_threads=1
tran 20n 61u 0 100n
meas tran idd avg i(vdd) from=41u to=61u
let supply = -idd
meas tran vsupply avg v(vdd) from=41u to=61u
let power = vsupply*(supply + 100n)*1e6
let idd_ua = supply*1e6
echo "idd_on_ua = $&idd_ua"
echo "power_uw = $&power"
.endc
.end
