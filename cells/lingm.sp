.subckt lingm vdd vss inp inn vcm ibias en outp outn
X1 vdd vss ibias en en_b nb pb bias_tree
X2 vdd vss vcm pb en en_b vref gpq gnq batt_bias
X3 vdd vss inp inn a1 a1 a2 a2 vref nb en en_b outp outn gm_core   ; each unit closes its loop here, a to fb
.ends lingm
