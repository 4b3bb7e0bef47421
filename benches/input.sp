lingm input: current into inp and its capacitance, enabled, at vd = 0 and -+100 mV
.param ton=1u cload=0.2p enable_low={vdig}
.param vd=0
Vsp sp 0 dc {vcm+vd/2} ac 1
Vsn sn 0 dc {vcm-vd/2}
.include $ROOT/benches/lingm_fixture.inc
.save v(inp) i(vsp)

.control
set num_threads=1

* The source drives inp through its 10 kOhm, so the current into inp is -i(vsp). The
* admittance at inp is what the loop leaves of 1/R once MNB sinks the resistor's current,
* given as a conductance and a capacitance at 10 and 100 kHz.
op
let iin_vd0 = -i(vsp)*1e9
echo "iin_vd0_na = $&iin_vd0"
ac lin 1 10k 10k
let cin_10k = real(imag(-i(vsp)/v(inp))/(2*pi*10e3)*1e15)
let gin_10k = real(real(-i(vsp)/v(inp))*1e9)
echo "cin_10k_ff = $&cin_10k"
echo "gin_10k_ns = $&gin_10k"
ac lin 1 100k 100k
let cin_100k = real(imag(-i(vsp)/v(inp))/(2*pi*100e3)*1e15)
let gin_100k = real(real(-i(vsp)/v(inp))*1e9)
echo "cin_100k_ff = $&cin_100k"
echo "gin_100k_ns = $&gin_100k"

alterparam vd=0.1
reset
op
let iin_vdp100 = -i(vsp)*1e9
echo "iin_vdp100_na = $&iin_vdp100"

alterparam vd=-0.1
reset
op
let iin_vdn100 = -i(vsp)*1e9
echo "iin_vdn100_na = $&iin_vdn100"
.endc
.end
