.subckt out_mirror vdd vss gp1 gn1 gcas1 gp2 gn2 gcas2 outp outn

* OUTP
XMPPa outp gp2 vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 1:1 copy of MPB2, finger for finger
XMPPb outp gp2 vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNPa dp gn1 vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1:1 copy of MNB1, finger for finger
XMNPb dp gn1 vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKP outp gcas1 dp vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; cascode as MX, holds MNP's drain at gn1

* OUTN
XMPNa outn gp1 vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 1:1 copy of MPB1, finger for finger
XMPNb outn gp1 vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNNa dn gn2 vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1:1 copy of MNB2, finger for finger
XMNNb dn gn2 vss vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKN outn gcas2 dn vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; cascode as MX, holds MNN's drain at gn2
.ends out_mirror
