lingm ac: small-signal gain and bandwidth of outp
.param ton=1u cload=0.2p enable_low={vdig}
Vsp sp 0 dc 0.5 ac 0.5
Vsn sn 0 dc 0.5 ac 0.5 180
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(inp) v(inn)

.control
set num_threads=1
set wr_singlescale
ac dec 40 100 100meg
let h = v(outp)/(v(inp)-v(inn))
let hdb = db(h)
let hph = 180/pi*cph(h)
wrdata ac_response.txt hdb hph
meas ac gain1k find hdb at=1k
meas ac phase1k find hph at=1k
let gain = gain1k
let edge = gain1k - 3
meas ac bw when hdb=edge fall=1
let bwk = bw/1000

* DR4: gain only with outp in phase with vd
if abs(phase1k) > 45
  let gain = -99
  let bwk = 0
end
echo "phase_deg = $&phase1k"
echo "gain_db = $&gain"
echo "bw_khz = $&bwk"
.endc
.end
