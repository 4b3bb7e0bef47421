lingm rejection: supply and common-mode rejection of outp and of outp - outn
.param ton=1u cload=0.2p enable_low={vdig}
Vsp sp 0 dc 0.5 ac 0.5
Vsn sn 0 dc 0.5 ac 0.5 180
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale

* DIFFERENTIAL, VD = 1
ac dec 20 10 10meg

* COMMON MODE, BOTH INPUTS AT 1
* the vcm pin and the load return stay on their own source
alter @vsn[acphase] = 0
alter @vsn[acmag] = 1
alter @vsp[acmag] = 1
ac dec 20 10 10meg

* SUPPLY, VDD AT 1
alter @vsn[acmag] = 0
alter @vsp[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10 10meg

* RATIOS IN DB
let psrr_outp = db(ac1.v(outp)/v(outp))
let psrr_diff = db((ac1.v(outp) - ac1.v(outn))/(v(outp) - v(outn)))
let cmrr_outp = db(ac1.v(outp)/ac2.v(outp))
let cmrr_diff = db((ac1.v(outp) - ac1.v(outn))/(ac2.v(outp) - ac2.v(outn)))
let gain_diff = db(ac1.v(outp))
wrdata rejection.txt psrr_outp psrr_diff cmrr_outp cmrr_diff gain_diff

foreach quantity psrr_outp psrr_diff cmrr_outp cmrr_diff
  meas ac {$quantity}_1k_db find {$quantity} at=1k
  meas ac {$quantity}_10k_db find {$quantity} at=10k
  meas ac {$quantity}_100k_db find {$quantity} at=100k
end
meas ac gain_1k_db find gain_diff at=1k
.endc
.end
