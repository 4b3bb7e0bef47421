lingm func: transient gain at 200 mVpp, 10 kHz
.param ton=1u cload=0.2p enable_low=0
.param vamp=0.05
Vsp sp 0 dc 0.5 sin(0.5 {vamp} 10k {ton})
Vsn sn 0 dc 0.5 sin(0.5 {-vamp} 10k {ton})
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(inp) v(inn)

.control
set num_threads=1
tran 0.1u 301u 0 0.2u
linearize
fourier 10k v(outp) v(inp,inn)

* DR4: gain only with the fundamental within 45 degrees of vd
let mag_out = fourier11[1][1]
let mag_in = fourier12[1][1]
let phase = fourier11[2][1] - fourier12[2][1]
if phase > 180
  let phase = phase - 360
end
if phase < -180
  let phase = phase + 360
end
let gain = 20*log10(mag_out/mag_in)
if abs(phase) > 45
  let gain = -99
end
echo "phase_deg = $&phase"
echo "gain_db = $&gain"
.endc
.end
