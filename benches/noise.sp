lingm noise: input-referred noise density of the differential input
.param ton=1u cload=0.2p enable_low={vdig}
* one floating source between sp and sn, so .noise refers outp to vd itself
Vsn sn 0 dc 0.5
Vsp sp sn dc 0 ac 1
.include $ROOT/benches/lingm_fixture.inc

* RHIGH PROBE
* A string as R_L with no DC current, so its own noise is 4kT Re(Z) exactly.
Iprobe 0 rprobe dc 0 ac 1
XRP1 rprobe rp1 0 rhigh w=1.4u l=48.4u b=0
XRP2 rp1 rp2 0 rhigh w=1.4u l=48.4u b=0
XRP3 rp2 rp3 0 rhigh w=1.4u l=48.4u b=0
XRP4 rp3 0 0 rhigh w=1.4u l=48.4u b=0

* TEMPERATURE FOR 4kT
Btemp celsius 0 v=temper

.control
set num_threads=1
set wr_singlescale
* KLU refuses .noise in this ngspice, so the sparse solver is named here
option sparse

* TEMPERATURE AND PROBE IMPEDANCE
op
let kelvin = v(celsius) + 273.15
ac lin 1 10k 10k
let thermal = sqrt(4*1.380649e-23*op1.kelvin*real(v(rprobe)))
let r_l_kohm = real(v(rprobe))/1e3

* OUTP, OUTP - OUTN AND THE PROBE
* Each noise run makes a spectrum plot and an integrated one, so the spectra
* are noise1, noise3 and noise5 in this order.
noise v(outp) vsp dec 20 10 10meg 1
noise v(outp,outn) vsp lin 2 1k 10k
noise v(rprobe) iprobe lin 2 1k 10k 1
setplot noise1
let freq = real(frequency)
let input = inoise_spectrum
let output = onoise_spectrum
let gain = output/input
* R_L's string at outp, and the bench's sources; zero where a resistor reports no noise
let load = 0*output
let load = sqrt(onoise_n.xrlp1.nr1^2 + onoise_n.xrlp2.nr1^2 + onoise_n.xrlp3.nr1^2 + onoise_n.xrlp4.nr1^2)
let sources = sqrt(onoise_rsp^2 + onoise_rsn^2 + onoise_rcm^2)
wrdata noise_density.txt input output load sources

* FIGURES AT 1 AND 10 KHZ
* dec 20 from 10 Hz puts 1 kHz at point 40 and 10 kHz at point 60
let noise_1k_nv = 1e9*input[40]
let noise_10k_nv = 1e9*input[60]
* the bench's own R_L, sources and vcm resistor taken out, in squares
let core_10k_nv = 1e9*sqrt(output[60]^2 - load[60]^2 - sources[60]^2)/gain[60]
let load_10k_nv = 1e9*load[60]/gain[60]
let rl_noise_ratio = load[60]/ac1.thermal
let diff_10k_nv = 1e9*noise3.inoise_spectrum[1]
let rhigh_noise_ratio = 0
let rhigh_noise_ratio = noise5.onoise_spectrum[1]/ac1.thermal
if abs(freq[40]/1k - 1) > 1e-6 | abs(freq[60]/10k - 1) > 1e-6 | abs(real(noise5.frequency[1])/10k - 1) > 1e-6
  let noise_1k_nv = 1e6
  let noise_10k_nv = 1e6
  let rl_noise_ratio = 0
  let rhigh_noise_ratio = 0
end
let r_l_kohm = ac1.r_l_kohm
echo "noise_1k_nv = $&noise_1k_nv"
echo "noise_10k_nv = $&noise_10k_nv"
echo "noise_10k_core_nv = $&core_10k_nv"
echo "noise_10k_load_nv = $&load_10k_nv"
echo "noise_10k_diff_nv = $&diff_10k_nv"
echo "r_l_kohm = $&r_l_kohm"
echo "rl_noise_ratio = $&rl_noise_ratio"
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
.endc
.end
