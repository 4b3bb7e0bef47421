lingm schematic_op: operating points of the whole circuit from its schematics
.param ton=0 cload=0.2p enable_low={vdig}
.param vdiff=0
Vsp sp 0 {0.5+vdiff/2}
Vsn sn 0 {0.5-vdiff/2}
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(outn)

.control
set num_threads=1
op
let outp_mv = (v(outp) - 0.5)*1000
let outn_mv = (v(outn) - 0.5)*1000
echo "outp_op_mv = $&outp_mv"
echo "outn_op_mv = $&outn_mv"

* vd = +20 mV and -20 mV; R_L = R gives unity gain, and a dead or inverted circuit reads -99
alterparam vdiff = 0.02
reset
op
alterparam vdiff = -0.02
reset
op
let high = op2.v(outp)
let low = op3.v(outp)
let ratio = (high - low)/0.04
let gain = -99
if ratio > 0.01
  let gain = 20*log10(ratio)
end
echo "gain_dc_db = $&gain"
.endc
.end
