.subckt bias_tree vdd vss ibias en en_b nb pb

* NB LINE
XMN0 ibias nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 0.1 uA diode, four 1u/4u copies in parallel make a 0.4 uA tail
XRF ibias nb vss rhigh w=1.4u l=48.4u b=0                                                  ; one segment, carries no DC when enabled and keeps the pin's load off nb

* PB LINE
XMN1 pb nb vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; half the diode's W/L, 50 nA, long for low leakage with pb at vdd
XMP0 pb pb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 50 nA diode, an 8u/4u copy gives 0.5 uA

* ENABLE INVERTER
XMPI en_b en vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; en above vdd holds it hard off
XMNI en_b en vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; long for low leakage with en low, still fast at vdig drive

* POWER DOWN
XMSN nb en_b vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; L = 2 um so its leakage steals little of ibias
XMSP pb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, en above vdd keeps it off

.ends bias_tree
