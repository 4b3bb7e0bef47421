lingm pd: vdd current with en low
.param ton=1 cload=0.2p enable_low=0
Vsp sp 0 0.5
Vsn sn 0 0.5
.include $ROOT/benches/lingm_fixture.inc
.save i(vdd)

.control
set num_threads=1
* the reference flows from its own bench supply, so vdd carries only leakage
tran 20n 21u 0 100n
meas tran idd avg i(vdd) from=11u to=21u
let off = -idd*1e9
echo "idd_off_na = $&off"
.endc
.end
