.subckt vi_unit vdd vss in fb a vref nb en en_b gp gn gcas

* AMPLIFIER
XM1 d1 fb tail vss sg13_lv_nmos w=2u l=15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; long and narrow so V_GS1 keeps M2 saturated under gp
XM2 gp vref tail vss sg13_lv_nmos w=2u l=15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 30 um2 a side for 1 mV sigma
XM3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 12 um2, V_SG3 near V_SG of MPB for low systematic offset
XM4 gp d1 vdd vdd sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; matched to M3
XM5a ts nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; four exact copies of the nb diode for 0.4 uA, since W ratios are off in weak inversion
XM5b ts nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5c ts nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5d ts nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BATTERY
XMPB a gp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; weak inversion at 0.75 uA, 64 um2 for copy matching
XMNB nbd gn vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; weak inversion, 48 um2 for copy matching
XMKB in gcas nbd vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; cascode as MX, holds MNB's drain at gn

* GATE DRIVER
XMPC gcas gp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; copy of MPB
XMX gcas gcas gn vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; level shift so MPC's drain sits near v(a); 3u rather than 1.5u keeps MPC's V_SD at ss, 0.8 V, 0 C with low R
XMNC gn gn vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; diode sized as MNB

* R BETWEEN A AND IN
XR1 a r1 vss rhigh w=1.4u l=48.4u b=0      ; four 50 kOhm segments, 271 um2 in all
XR2 r1 r2 vss rhigh w=1.4u l=48.4u b=0
XR3 r2 r3 vss rhigh w=1.4u l=48.4u b=0
XR4 r3 in vss rhigh w=1.4u l=48.4u b=0

* DOMINANT POLE
XCc gp vdd cap_cmim w=20u l=20u                      ; about 0.6 pF, loop crossover 0.67 MHz at tt and vd = 0, at most 0.91 MHz at slow and vd = -100 mV (loop bench)

* POWER DOWN
XMST tail en ts vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; series with the tail, so the off tail leaks through a stack
XMSP gp en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; L = 1 um to keep its off leakage low
XMSN gn en_b vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as MSP

* WIRE ESTIMATES
Cw_a a vss 5f
Cw_gp gp vss 5f
Cw_gn gn vss 5f
Cw_gcas gcas vss 2f
Cw_d1 d1 vss 2f
Cw_tail tail vss 2f
Cw_ts ts vss 1f
.ends vi_unit
