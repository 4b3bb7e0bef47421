model block: bias_tree and batt_bias waking into gm_core, inputs at vcm
.param ton=1u cload=0.2p enable_low=0
Vsp sp 0 0.5
Vsn sn 0 0.5
.include $ROOT/benches/lingm_sources.inc

* BIAS UNDER TEST
X1 vdd 0 ibias en en_b nb pb bias_tree
X2 vdd 0 vcm pb en en_b vref gpq gnq batt_bias

* NEXT STAGE
X3 vdd 0 inp inn a1 a1 a2 a2 vref nb en en_b outp outn gm_core

.control
set num_threads=1
set wr_singlescale
tran 10n 12u 0 10n
wrdata bias.txt v(nb) v(vref) v(gpq) v(gnq) v(vcm) i(vdd)
.endc
.end
