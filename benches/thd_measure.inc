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
