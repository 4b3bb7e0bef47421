lingm thd: THD of outp at 200 mVpp, 10 kHz
.param ton=1u cload=0.2p enable_low=0
.param vamp=0.05 vicm=0
Vsp sp 0 dc {vcm+vicm} sin({vcm+vicm} {vamp} 10k {ton})
Vsn sn 0 dc {vcm+vicm} sin({vcm+vicm} {-vamp} 10k {ton})
.include $ROOT/benches/lingm_fixture.inc
.save v(outp) v(inp) v(inn)

.include $ROOT/benches/thd_measure.inc
.end
