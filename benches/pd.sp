lingm pd: vdd current with en low
.param ton=1 cload=0.2p enable_low=0
Vsp sp 0 0.5
Vsn sn 0 0.5
.include $ROOT/benches/lingm_fixture.inc
.save i(vdd) i(viref) v(ibias)

.control
set num_threads=1
* the reference flows from its own bench supply, so vdd carries only leakage
tran 20n 21u 0 100n
meas tran idd avg i(vdd) from=11u to=21u
let off = -idd*1e9
echo "idd_off_na = $&off"

* the pin still sinks the reference while disabled, through RF and the nb switch
meas tran iref avg i(viref) from=11u to=21u
meas tran vref_pin avg v(ibias) from=11u to=21u
let ibias_na = iref*1e9
let ibias_mv = vref_pin*1e3
echo "ibias_off_na = $&ibias_na"
echo "ibias_pin_mv = $&ibias_mv"
.endc
.end
