.include $ROOT/benches/lingm_sources.inc

* DUT
.include $ROOT/cells/gm_core.sp
.include $ROOT/cells/lingm.sp
Xdut vdd 0 inp inn vcm ibias en outp outn lingm
