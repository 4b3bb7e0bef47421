.subckt batt_bias vdd vss vcm pb en en_b vref gpq gnq gcasq db

* WIDLAR SOURCE
XMPI na pb vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; 0.5 uA in, ratio to the pb diode set by simulation
XMA na na vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; one finger at the centre of MB's, weak to moderate inversion at 0.5 uA
XMB01 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; K = 26 fingers as MA's, set by simulation for 100 mV on R_b
XMB02 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB03 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB04 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB05 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB06 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB07 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB08 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB09 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB10 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB11 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB12 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB13 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB14 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB15 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB16 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB17 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB18 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB19 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB20 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB21 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB22 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB23 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB24 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB25 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB26 db na ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
XMKR vcm gcasq nrd vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; cascode as MKB: MNR's drain sits at gnq as MNG's does, so the vcm pin takes only a few nA

* POWER DOWN
XMSPQ gpq en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, en above vdd keeps it off
XMSNQ gnq en_b vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, its drain sees only gnq when off

.ends batt_bias
