.subckt batt_bias vdd vss vcm pb en en_b vref gpq gnq

* WIDLAR SOURCE
XMPI na pb vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; 0.5 uA in, ratio to the pb diode set by simulation
XMA na na vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; weak to moderate inversion at 0.5 uA
XMB db na ns vss sg13_lv_nmos w=52u l=2u ng=1 as=17.68p ad=17.68p ps=104.68u pd=104.68u ; K = 6.5, set by simulation for 100 mV on R_b
XMSW gpq en db vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; blocks MB's leakage when disabled, long for its own
XRB1 ns rb1 vss rhigh w=1.4u l=48.4u b=0                                                   ; R_b = R, so I_Q tracks R
XRB2 rb1 rb2 vss rhigh w=1.4u l=48.4u b=0
XRB3 rb2 rb3 vss rhigh w=1.4u l=48.4u b=0
XRB4 rb3 vss vss rhigh w=1.4u l=48.4u b=0

* I_Q DIODE AND COPY
XMPQa gpq gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; sized as MPB, two fingers
XMPQb gpq gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPGa gcasq gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; sized as MPB, two fingers
XMPGb gcasq gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXQ gcasq gcasq gnq vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; level shift as MX in vi_unit
XMNGa gnq gnq vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; sized as MNB, two fingers
XMNGb gnq gnq vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* REPLICA BATTERY
XMPRa vref gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; sized as MPB, two fingers
XMPRb vref gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRR1 vref rr1 vss rhigh w=1.4u l=48.4u b=0                                                 ; R_rep = R
XRR2 rr1 rr2 vss rhigh w=1.4u l=48.4u b=0
XRR3 rr2 rr3 vss rhigh w=1.4u l=48.4u b=0
XRR4 rr3 vcm vss rhigh w=1.4u l=48.4u b=0
XMNRa nrd gnq vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; sized as MNB, two fingers
XMNRb nrd gnq vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKR vcm gcasq nrd vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; cascode as MKB, so the vcm pin carries only mismatch current

* POWER DOWN
XMSPQ gpq en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, en above vdd keeps it off
XMSNQ gnq en_b vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, its drain sees only gnq when off

* WIRE ESTIMATES
Cw_na na vss 2f
Cw_ns ns vss 2f
Cw_db db vss 2f
Cw_gpq gpq vss 5f
Cw_gnq gnq vss 5f
Cw_gcasq gcasq vss 2f
Cw_nrd nrd vss 1f
Cw_vref vref vss 5f
.ends batt_bias
