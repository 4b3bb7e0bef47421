lingm thd300: THD of outp at 300 mVpp, 10 kHz
.param ton=1u cload=0.2p enable_low=0
.param vamp=0.075
Vsp sp 0 dc 0.5 sin(0.5 {vamp} 10k {ton})
Vsn sn 0 dc 0.5 sin(0.5 {-vamp} 10k {ton})
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(inp) v(inn)

.control
set num_threads=1
* 100 us to settle, then five periods; fourier takes the last one
tran 0.1u 601u 0 0.1u
linearize
fourier 10k v(outp) v(inp,inn)
let thd = 20*log10(thd11/100)
let gain = 20*log10(fourier11[1][1]/fourier12[1][1])
let phase = fourier11[2][1] - fourier12[2][1]
if abs(phase) > 45 & abs(phase) < 315
  let gain = -99
  let thd = 99
end
echo "thd_db = $&thd"
echo "gain_db = $&gain"
.endc
.end
