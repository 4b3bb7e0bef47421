lingm wake: settling of outp from the enable edge
.param ton=1u cload=0.2p enable_low=0
.param vdiff=0.1
Vsp sp 0 {0.5+vdiff/2}
Vsn sn 0 {0.5-vdiff/2}
.include $ROOT/benches/lingm_fixture.inc
.save v(outp)

.control
set num_threads=1
let tstop = 61u
let ton = 1u
let worst = 0
let low = 0.1*10^(-0.5/20)
let high = 0.1*10^(0.5/20)
let sign = 1
repeat 2
  tran 10n 61u 0 20n
  meas tran final avg v(outp) from=56u to=61u
  let step = sign*(final - 0.5)
  if step >= low & step <= high
    let dev = abs(v(outp) - final)
    meas tran tlast when dev=1m cross=last
    let settle = (tlast - ton)*1e6
  else
    * DR4: a dead or inverted output reports the whole run
    let settle = (tstop - ton)*1e6
  end
  if sign > 0
    echo "settle_pos_us = $&settle"
  else
    echo "settle_neg_us = $&settle"
  end
  if settle > worst
    let worst = settle
  end
  alterparam vdiff=-0.1
  reset
  let sign = -1
end
echo "settle_us = $&worst"
.endc
.end
