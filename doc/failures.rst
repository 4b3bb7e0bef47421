Design failures
===============

Each entry gives what failed, the cause, the fix and the commit that carries
the fix. Its figures come from the runs made while building that commit, one
bench at the corner named, on the schematic unless the entry says extracted.

Systematic output offset of -5 mV
---------------------------------

The first unit tied MPC's drain straight to the diode MNC, so MPC ran at
V_SD = 0.55 V against 0.25 V for MPB. Channel-length modulation made MNB and
the NMOS output copies carry 6 % more than I_R, which read as -5 mV of offset
at outp (tt). The diode MX was put between MPC and MNC, which lifts MPC's
drain to near v(a). Commit f9328b3.

Gain error of 0.28 dB and THD of -46 dB
---------------------------------------

The NMOS output copy in moderate inversion has gds/gm near 2 % at
V_DS = V_GS, and outp swings against it, so the NMOS half of the output
current lost 3.5 % (tt). The copies MNP and MNN, and MNB in the unit, were given
cascodes (MKP, MKN, MKB) whose gates sit on MX's gate, so their drains are held
at gn, the drain voltage of MNC. Gain error fell to 0.13 dB and THD to -58 dB,
and the DC input current fell from 90 nA to 2 nA. Commit f9328b3.

Disabled current of 32 nA at fast
---------------------------------

With en low, the tail NMOS (V_GS = 0, V_DS = 0.4 V) leaked 12 nA per unit at
ff and 70 C, fed from vdd through M3 and through gp's pull-up and M2. The tail
got a series switch MST (1u/4u) gated by en, so it leaks through a stack. The
bias blocks' own series switches and pb sink were lengthened to L = 8 um. The
macro now draws 12 nA. Commit f9328b3.

Tail current 25 to 55 % high
----------------------------

A single 4u/4u tail on a 1u/4u diode gave 0.49 to 0.63 uA instead of 0.4 uA,
because the threshold of sg13_lv_nmos depends on width in weak inversion. The
tail is now four exact copies of the diode (0.42 to 0.44 uA). The same effect
set the Widlar ratio to K = 6.5 by simulation rather than by its formula.
Commit f9328b3.

vcm pin loaded by 70 to 130 nA
------------------------------

The replica battery's MNR had its drain at 0.5 V and its diode at 0.2 V, so it
sank more than MPR sourced and the difference flowed in the vcm pin. The
replica got its own MX and a cascode on MNR, as in the unit; the pin now moves
by 0.02 mV. Commit f9328b3.

Gain of -0.48 dB at slow MOS with low R
---------------------------------------

At ss, 0.8 V and 0 C with bcs resistors, I_Q is high while V_GS is high too,
and MX lifted MPC's drain to 0.65 V, leaving MPC 0.15 V of V_SD against 0.21 V
for MPB. MX and the cascodes were widened from 1.5u/8u to 3u/8u, which lowers
gcas by about 50 mV. The gain at that crossing is now -0.34 dB. The crossing
stays in CI as the project's corner slow_lowr. Commit 4abedf4.

Gain loss of -0.34 dB at slow_lowr (recorded attempts)
------------------------------------------------------

Thirty mismatch samples of the func bench gave -0.51 to -0.18 dB at slow_lowr,
one of them beyond the gain limit. Of the systematic -0.34 dB, -0.24 dB was the
units' finite loop gain (31 dB at 1 kHz): M2 had only 106 mV of V_DS, so its
output resistance, which sets most of the amplifier gain, had fallen. Attempts,
each on the schematic at slow_lowr:

- M3 and M4 from 4u/3u to 6u/6u. The loop gain did not move, because M2, not
  the load, sets the output resistance, and the slow phase margin fell from 61
  to 54 degrees. Reverted.
- Twice the tail current. The loop gain rose 2.7 dB and the gain to -0.28 dB,
  but the slow phase margin fell to 50 degrees. Rejected.
- MPB and its copies as one 32u/4u device. The gain fell to -0.62 dB: this
  kit's PMOS has a higher V_T above about 20 um of width, so V_SG(MPB) rose by
  30 mV and took M2's V_DS down to 83 mV. A longer MPB (8u/8u or 16u/8u) lost
  gm(MPB) and was worse too.
- The input pair in narrow fingers (1u/30u, then two 1u/20u fingers a side)
  and the battery PMOS as two 16u/4u fingers, the NMOS copies as two fingers.
  M2 keeps 150 mV, the loop gain at 1 kHz is 39 dB and the gain -0.15 dB.
  Kept; three 16u fingers gained 0.02 dB more and were not worth the gate
  area on gp.

The 36 dB budget of loop gain at 10 kHz is still not met (26.5 to 30.5 dB),
because the dominant pole lies at a few kHz; no row depends on it directly.
Commit 99a7950.

Working parts reported dead by the wake bench
---------------------------------------------

Thirty mismatch samples of the wake bench at slow_lowr printed the run length
for 17 samples, although each had settled within 5.8 us. The bench accepted a
final step only within the gain window of 100 mV, and the offset, which may
reach 15 mV, moved many samples out of it. The window now spans what a part
within both the gain and the offset limits can reach, 79.4 to 120.9 mV, which
still rejects a dead or inverted output; its tests cover both edges.
Commit 99a7950.

Wiring coupling in the first drawn core
---------------------------------------

The first cut of the layout drew every Metal2 track over the whole row. The
extraction showed 1.2 fF from fb1 to gp1 on adjacent tracks and 5.4 fF from
en_b to gn1 over a 60 um track that was needed only at MSN. Each track now
ends at its last via, fb sits between vref and vss, and the output column was
moved, so inn to outn fell from 3.8 fF to 1.1 fF. Figures from the
extraction of commit ea53164, which carries the fix.

core_thd held open on its bias blocks
-------------------------------------

gm_core's analog configuration first listed bias_tree and batt_bias as cells
without a layout, and signoff then held core_thd open because those cells had
no layout yet. The configuration then stopped listing them and the core THD
deck included their schematics itself (commit ea53164). Once both blocks were
drawn, the configuration lists them again with their layouts, so core_thd is
judged on gm_core biased by the extracted bias blocks and no drawn block's
schematic is simulated (commit e208519).

Bench errors
------------

- The first loop bench connected ``a`` and ``fb`` the wrong way round, so the
  probe sat on the wrong side of M1's gate and the loop gain read below one.
  The margin script refuses such data (it raises on a loop gain below one at
  the lowest frequency), which showed the error at once.
- The first bias bench timed vref's settling from both edges of the 1 % band;
  vref never overshoots, so one measure found nothing and voided the run. It
  now times the last crossing of the deviation from the final value (commit
  f9328b3).
- The gp_switch_polarity fault patch was cut before a comment beside MSN
  changed, so its context no longer matched and the fault check failed in CI
  with a rejected hunk. The patch was cut again from the current vi_unit
  (commit 63f41b4).
  Once the benches simulated the extracted core, that patch no longer reached
  any simulation. The circuit faults then moved to lingm and bias_tree, and
  once bias_tree was drawn nb_switch_polarity patches its drawing as well, with
  ``make gds`` as its build (commit e208519).
- The headroom bench probed unit 1 as ``x3.x1.tail``. The extracted gm_core is
  flat, so its inner nets are named ``x1_tail``, and node a1 is now a net of
  lingm; the probes were renamed (commit a437bca).
- The model bench's first crossing search took the first sample beyond a
  level rather than a true crossing, so on a waveform that started beyond the
  level it extrapolated far outside the run. Its test of a falling waveform
  searched upwards showed it; the search now needs a sample on each side
  (commit 9df08cd).
- The model bench first passed $ROOT only into its own decks, and ngspice
  stopped on the benches' nested include of the shared sources. It now gives
  ngspice ROOT in the environment (commit 7adb55d).
- A first circuit fault for the model row tied only bias_tree's enable to vdd.
  The model's wake error reached only 16 % at tt, too close to the 15 % limit
  to be caught at every corner, so the fault ties batt_bias's enable high as
  well (28 % at tt, 33 % at slow, commit eb2e945).

Input noise above the plan's budget
-----------------------------------

The plan budgeted 300 nV/sqrt(Hz) of input noise at 10 kHz. In the sign-off
run of commit 8a830d0 the noise bench gave 418 nV/sqrt(Hz) at tt and 385 to 457
over the five corners on the extracted core, and the schematic gave the same
figures. A breakdown by device showed why:

- Six devices feed outp directly: MPB2 and its copy MPP, MPB1 and MPC1, MNC1
  and MNP. The kit's PMOS at 0.25 uA makes 1.3 times the shot noise of its
  current, so the copies and resistors alone come to about 260 nV/sqrt(Hz) at
  tt and 300 at slow. That floor follows sqrt(q V_B R) and no sizing moves it.
- The amplifier adds 304 nV/sqrt(Hz) at tt, 31 % of it flicker. The input pair
  runs at a gm/Id of only 14.7, because its narrow 1u/20u fingers were chosen
  for M2's headroom, so the loads' white noise dominates.

Three attempts were simulated on the schematic, one bench and corner at a time,
and are recorded in commit b5b966a:

.. list-table:: Noise attempts (schematic runs)
   :header-rows: 1

   * - attempt
     - change
     - noise at 10 kHz, tt / slow (nV/sqrt(Hz))
     - what else moved
   * - base
     - as built
     - 418 / 440
     -
   * - 1
     - M3 and M4 at four times the gate area (8u/6u), same W/L
     - 394 / 418
     - phase margin at slow 49.5 deg
   * - 2
     - pair 2u/10u, loads 12u/6u, four 16u/4u fingers for MPB, MPC and the
       PMOS copies, same currents
     - 342 / 373
     - M2 headroom at slow_lowr 122.6 mV; the wake at slow found no operating
       point
   * - 3
     - four times the tail current, larger pair, loads and copies, Cc about
       4.7 pF
     - 295 / 331
     - power 7.25 uW, wake 9.8 us at slow (over the 8 us stretch), phase
       margin at slow 48.1 deg

None meets the budget at slow, and at 0.8 V the slow corner's floor alone is
300 nV/sqrt(Hz), so the budget is out of reach without a change of
architecture (copies degenerated or in strong inversion) or more supply. The
circuit is left as built, and the project's row input_noise stays listed as
unmet with its best figure.
The three attempts are the row's ``out_of_reach`` records in the project's
configuration (commit 6173f95).

Plate metal over part of a matched group
----------------------------------------

In the first drawing of gm_core each unit's Cc lay over half of its PMOS copy
row, so the MIM and its straps covered MPB's two fingers 0 % and 100 % and the
output copy's 61 % and 100 %. Single Metal3 columns also crossed one finger of
M4 (d1) and one of MNB (vss), and the in, out and gcas columns crossed the
cascodes, which had no dummies. Metal over some fingers of a group shifts their
V_T only, a copy error that neither LVS nor the extraction sees. Cc now lies
beside each unit's input pair, every column runs between fingers or over a
dummy, and the cascode row has a dummy at each end (commit 4916080). The
project's cover check (``rules/cover.py``, commit 757032b) found spreads up to
1.0 in 8 groups of the old GDS and finds none on the new one.

While the cascode row was moved, its source landings first failed DRC rule
M2.d (Metal2 area) with 0.3 um via pads; 0.4 um stacks cleared it before
commit 4916080.

Sequencer outputs decoded from two state bits
---------------------------------------------

The first sequencer decoded ``en = (state != IDLE)`` from a two-bit state that
steps from 01 to 10 when the wake count ends. After synthesis en was an
inverted NOR of both state flip-flops and ready a NOR of one and the other's
complement, so a skew between them could pulse en low just as ready rose
(design review DR16). en and ready are now flip-flops of their own (commit
2eb7406), and the flow bench checks the routed netlist for it (commit 9cc9372):
the old RTL through the new flow reads ``outputs_not_from_flops = 2``.

Model loop 1.8 times too fast
-----------------------------

When the model's loop was first given the unity gain of an ac run of the unit,
its wake-fitted gate capacitance made the loop cross unity at 865 kHz at tt
against 497.5 kHz measured. The wake slews gp with MPB off, while at I_Q MPB's
inversion charge and the output copy's Miller capacitance load gp as well. The
model's gp capacitance now grows with the battery current, and the loop is
fixed by F_U, F_P1 and F_P2 from the ac run (commits 6650328 and e18f367). The
model's bandwidth then agreed with the circuit's within 4 to 8 % at every
corner.

Battery voltage of 71 mV from equal Widlar fingers
--------------------------------------------------

To draw MA and MB common-centroid, the single 8u/2u MA and 52u/2u MB were first
split into 4u/2u fingers, two for MA and thirteen for MB, so K stayed 6.5. V_B
fell from 100 to 71 mV at tt (bench ``bias``). The wide single MB had run at a
lower V_T than MA, because this kit's NMOS V_T falls with drawn width, and that
difference had carried 29 mV of V_B. With equal fingers V_B is
``n U_T ln(K I_in / I_Q)`` alone. One MA finger at the centre of 26 MB fingers
gives 101.2 mV at tt, 87.7 mV at slow_lowr and 112.3 mV at fast_lowv, inside the
85 to 115 mV of the battery_voltage row (commit f89cb5e). V_B now follows U_T
more closely, so it spreads 25 mV over the five corners against 17 mV before.

Floating dummy resistor in batt_bias
------------------------------------

The first drawing of batt_bias left the left dummy of its resistor row shorted
to itself but not to vss, because the tap under the row began 0.9 um right of
the dummy's tie. LVS drops shorted dummies, so it passed, but the wake bench at
slow_lowr stopped with a singular matrix on that net. The tap now reaches both
ties (before commit f89cb5e).

Wake over the 8 us stretch at slow_lowr
---------------------------------------

With the drawn bias blocks the wake bench reads 8.2 us at slow_lowr on the
extracted netlists, above the 8 us of the stretch row wake_fast, where it read
7.5 us before. V_B is 3 mV lower there (87.7 against 90.8 mV), which slows the
slew of the unit at the higher input, and the larger MB makes vref settle
0.2 us later. Three attempts were made with the bias blocks from their schematics
(``--schematic``), against 7.80 us for the design as drawn:

- MA and MB in 2u/2u fingers, 22 MB fingers: 7.71 us, with V_B unchanged;
- MPI widened from 8u to 12u with 17 MB fingers, so the Widlar's input current
  and its larger ratio charge na sooner: 7.81 us, and vref settled later;
- more MB fingers, from the bias runs with 22, 24 and 26 of them: V_B gains
  only 0.75 mV a finger at slow_lowr, and fast_lowv, which gains 1 mV a
  finger, reaches the 115 mV limit of battery_voltage at about 29 fingers.

None recovered 0.2 us, so the stretch row stayed unmet at slow_lowr until
the wake assist was built: with each unit held at the quiescent gates until a
self-timed release, the wake reads 4.70 us at slow_lowr on the extracted
leaves (commit 085ba5c).

Wake bench against a stale sequencer library
--------------------------------------------

After the sequencer's count shrank to 8 bits, a wake run made without
rebuilding its library stopped with d_cosim's warning "mismatched
XSPICE/co-simulator input counts: 12/14" and no figure. The library is a make
target that depends on both sequencer sources (``make cosim``), and ``make
test`` builds it before the sign-off.

Duty cycle judged against the ideal step
----------------------------------------

Once the model carried the circuit's gain error and offset, ``make
duty-cycle`` reported 500 of 1000 samples missed with a 10 us wake and none
with a 6 us wake. It judged each sample against the ideal ±100 mV within 1 mV,
while the model settles at 98.8 and -99.2 mV at tt, so every positive sample
missed once settled, and at 6 us the wake's overshoot happened to pass through
the band. The bench now takes the model's own settled outputs after the
longest count and judges each sample against them (commit 7e0ef2a).

out_of_reach given as text
--------------------------

input_noise's ``out_of_reach`` first held the three attempts as sentences. The
clean-clone sign-off of commit 27e2aaf reported the row as an error ("there is
no file attempt 1, ..."), because signoff takes each record as a file. The
attempts are now three records in doc/attempts, named by the row (commit
d834002), and the row reads as an open failure with its figure.

Wake assist leaking while disabled
----------------------------------

The first wake assist pulled gpq down with an NMOS of its own and ran its
timer logic from vdd. Disabled, each off NMOS held vdd across it and leaked
about 4 nA at ff and 70 C, and gate tunnelling added to it, so idd_off rose
from 15.1 to 61 nA. The pull-down now sinks from the Widlar drain behind
batt_bias's MSW (new port db), whose leakage already stood, the timer logic
runs from a local supply that a header PMOS drops while en is low, and the
gates switched on en_b are 0.3u/0.15u. idd_off at fast is now 15.2 nA
(commit 5733ce9).

Wake assist's timer running the wrong way over the corners
----------------------------------------------------------

The first threshold detector had its trip set by its PMOS, so the release
came later at fast than at slow, and its crowbar current pulled the local
supply down at fast and stalled the timer. The detector now has a weak
0.5u/16u PMOS load, so the NMOS threshold sets the trip and the slow corners
wait longer, as their bias does (commit 5733ce9).

gp not held at ss and 0 C
-------------------------

With an NMOS alone as the gp hold switch, gp1 and gp2 lagged gpq by hundreds
of millivolts while they were still near vdd at ss, 0.8 V and 0 C, where the
switch had almost no gate drive. The wake read 5.2 us with 7 % overshoot. A
0.5u/0.3u PMOS beside each gp switch now ties gp while it is high
(commit 085ba5c).

Release slowed by extraction, and a slow rearm
----------------------------------------------

The timer capacitors sized on the schematic released about 20 % later once
the leaves were extracted, and one pair of sizes (11 um and 6 um squares) gave
a 20 % bump on outp during the hold at slow. They were sized again on the
extracted leaves (10 um and 7 um). The release timer's capacitor was first
discharged only through the pull-down's signal, which floats with the local
supply while en is low, so the assist rearmed 160 to 220 ns after en fell. A
second 0.3u/0.15u NMOS on en_b discharges it within nanoseconds
(commit 085ba5c).

Model wake at fast_lowv with vref still high at the release
-----------------------------------------------------------

The held model first started each unit from the quiescent point at T_REL and
missed the circuit's wake by 19.3 % at fast_lowv, where vref still stands about
27 mV high at the release. The release block run now also gives the held gates'
distance from their quiescent levels and vref's excess with its decay, and the
model starts from them (commit d3866ba).

bias_left_on no longer moving the model's wake
----------------------------------------------

With the assist, a bias left on shortens the wake only by nb's rise, and the
fault read 15.4 % on model_wake at tt, too close to the limit to catch at every
corner. It now aims at idd_off, which it fails by microamperes (2780 nA at
fast), and the model's circuit fault is timer_mirror_from_nb on the release
(commit b752e96).

Trim DAC's sink half as copies of gnq
-------------------------------------

The first sink half copied gnq's 8u/6u fingers at 1/10 to 1/160 of their W/L.
The ratio changed by 1.1 to 5 times between ss at 0 C and ff at 70 C, so no
size held both range and step at every corner. The sink half now mirrors the
PMOS array 1:1 through a self-cascode NMOS mirror, so both signs take their
step from the same copies of gpq (commit 5d8c7f6).

Trim DAC current at code zero
-----------------------------

At code zero the first DAC sank 0.59 nA at tt and 9.9 nA at ff and 70 C
(2 mV at the input at fast), through its 1u/0.5u steering NMOS and the long
mirror copy, because this kit's long NMOS conduct at V_GS = 0 there. The
steering became two stacked 0.5u/0.13u NMOS and the mirror a self-cascode with
low-W/L bottoms (0.5u/20u), so code zero leaks 2 pA at tt and 0.23 nA at ff and
70 C. A plain 2u/12u mirror had also been 16 % high through its drain voltage,
which the self-cascode removes (commit 5d8c7f6).

Trim steps above 1 LSB
----------------------

The sweep gave steps of 1.08 LSB at the carry into bit 4 in sink mode and
1.075 LSB at the sign crossing at fast. Bit 4 became two long base devices in
parallel, every lower bit a series stack of the same base, and the copy lost
its output switch; the largest step is now about 1.05 LSB, at the sign
crossing, where the array's leakage changes direction (commit 5d8c7f6).

Trim sweep that never settled
-----------------------------

A sweep that stepped the codes while enabled moved the selected groups' gate
charge onto gpq and left 18 mV transients still settling after 4 us. Each
code now runs static from its own enable edge (commit e773d13).

Trim search passing a dead circuit
----------------------------------

The first search reported only residuals, so a circuit whose outputs sat at
vcm would have read as trimmed. It now ends with a run at code zero and
vd = +20 mV and fails when the DC gain is outside the gain window
(commit 0807e66). A second search once failed on ngspice's "gmin stepping
failed" warning, which the failure pattern took for an error; the pattern now
takes errors and failed measures only (commit 59ed721).

Magic's abstract: ports, pins and the rings
-------------------------------------------

Writing the LEF with Magic met four traps. ``port makeall`` made no ports
after ``box 0 0 0 0``, since it acts on the labels under the box; it now runs
straight after ``select top cell``. An error in a Magic Tcl script leaves Magic
at its prompt and exits 0, and ``port NAME class`` on an unknown name only
prints "No port found", so the script runs in one ``catch`` that exits 1,
compares the labels with the pin list, and the old LEF is deleted first.
Magic took only the shape under a label as the pin (a 0.62 um via square for
vss), so every pin is also drawn on its metal's pin datatype. With a ring's
four pin boxes overlapping at the corners, the LEF left two sides out; the
boxes no longer overlap (commit 0620ee1).

Magic's abstract of the old power pins
--------------------------------------

Magic's abstract of the macro as landed reached every pin at the six
placements of the design review, but left two detailed-routing violations at
each: vdd against vss on Metal2, where the vss stub ran under the vdd edge.
They went with the TopMetal1 rings (commit 0620ee1). The abstract without
Magic's ``-hide`` cut-outs also routed cleanly, so the planted abstract fault
is the top pins ending 4.5 um short of the edge instead (commit 9737ee7).

Two devices of wake_assist with one SPICE name
----------------------------------------------

wake_assist named its landing enable XMXE and one of the ten landing fingers
XMXe. ngspice takes instance names without case, so every run of lingm built
from cells/ stopped with "device already exists". No bench saw it, since each
simulates wake_assist as extracted, and LVS compares connectivity, not names.
The enable is now XMXEN, with the same drawing, and the configuration
lingm_schematic runs lingm from its schematics alone at tt, where the row
schematic_gain failed before the rename and read -0.074 dB after it
(commit 13a7703).

Two builds of the kit's PCells in one temp folder
-------------------------------------------------

The sign-off of lingm builds its two layout faults in copies of the project,
side by side. IHP's PCell library writes each preprocessed module, such as
via_stack, to the temp folder under a fixed name and deletes it once loaded,
so one build deleted the file that the other was about to load. That build
drew no via_stack and stopped with "'NoneType' object has no attribute
'cell_index'", and the fault nb_switch_polarity counted as a failed build.
Four KLayout runs at once in one temp folder lost a module in 5 of 32 tries,
and none in 32 with a folder each. make now gives KLayout the checkout's own
build/tmp, and the drawing scripts name the PCell that the library did not
give.
