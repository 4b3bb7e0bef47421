.subckt wake_assist vdd vss nb pb en_b gpq db assist assist_b

* LOCAL SUPPLY
XMH von en_b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; the logic's supply falls while disabled, so no off NMOS holds vdd and leaks

* PULL-DOWN TIMER
XMT1 t1 pb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; copy of the pb diode, 50 nA from the bias's own wake
XCT1 t1 vss cap_cmim w=10u l=10u                                                          ; 150 fF, ends the pull-down about 1.5 us after the en edge at fast and 2.5 us at slow
XMR1 t1 en_b vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; rearm within ns; small, as its oxide holds vdd while disabled
XMD1p l1 t1 von vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small gate, so von's rise couples little onto t1
XMD1l pull vss l1 vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak load, so the NMOS threshold sets the trip and slow corners wait longer
XMD1n pull t1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PULL-DOWN
* The copies sink from the Widlar drain behind batt_bias's MSW, whose leakage already
* stands while disabled; an NMOS of their own from gpq would hold vdd and leak nanoamperes.
XMPS db pull pd vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD0 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; twenty exact copies of the nb diode, 2 uA for the tied node's 2.9 pC with both DACs at full scale
XMPD1 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD3 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD4 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD5 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD6 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD7 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD8 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD9 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD10 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD11 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD12 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD13 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD14 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD15 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD16 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD17 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD18 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD19 pd nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LANDING DIODE
* Five times MPQ beside it while the pull-down runs, so the node settles where six MPQ carry
* I_Q plus the pull-down: 2 mV below the quiescent gate at slow and up to 19 mV above it at fast.
* It drains into pd below MPS, so as pull falls MPS lets go of db before the landing current
* stops and gpq does not dip. An NMOS from gpq had 0.39 V of gate drive at ss and 0 C and
* passed almost nothing there.
XMXS xe pull pd vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXEN xd en_b xe vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; off while disabled, so xd stays at vdd: with xd pulled low the fingers leaked 3.5 nA at ff and 70 C
XMXa xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; MPQ's fingers
XMXb xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXc xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXd xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXe xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXf xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXg xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXh xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXi xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMXj xd gpq vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* RELEASE TIMER
* Starts when the pull-down ends, and gives gn time to follow gp onto its quiescent gate.
XMT2 t2 pb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; as MT1
XCT2 t2 vss cap_cmim w=7u l=7u                                                            ; 74 fF, about 0.5 us more
XMR2 t2 pull vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; held empty while the pull-down runs
XMR3 t2 en_b vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; as MR1, since pull needs von, which falls while en is low
XMD2p l2 t2 von vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2l hold vss l2 vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2n hold t2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCH DRIVERS
XMB2p assist_b hold von vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2n assist_b hold vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3p assist assist_b von vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the units' four NMOS switch gates
XMB3n assist assist_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends wake_assist
