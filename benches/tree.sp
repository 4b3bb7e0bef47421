bias_tree: mirror currents that nb and pb set in their next stages
* SUPPLIES, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vbsup bsup 0 {vdd}
Iref bsup ibias 100n
Vensource ens 0 pwl(0 0 0.99u 0 1u {vdig})
Ren ens en 1k

* BLOCK
Xtree vdd 0 ibias en en_b nb pb bias_tree

* NEXT STAGES
* each unit's tail: four copies of the nb diode, drains held where the tail node sits
Vts ts 0 0.2
XT1 ts nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2 ts nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3 ts nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4 ts nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cnb nb 0 0.1p
* batt_bias's input PMOS, drain held where MA's diode sits
Vna na 0 0.35
XPI na pb vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.save i(vts) i(vna) v(nb) v(pb)
.control
set num_threads=1
tran 10n 20u 0 20n
meas tran its avg i(vts) from=15u to=20u
meas tran ina avg i(vna) from=15u to=20u
let tail_ua = -its*1e6
let batt_ua = ina*1e6
echo "tail_ua = $&tail_ua"
echo "batt_in_ua = $&batt_ua"
.endc
.end
