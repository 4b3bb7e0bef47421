Design failures
===============

Each entry gives what failed, the cause and the fix. All figures are from
schematic simulations at the corner named.

Systematic output offset of -5 mV
---------------------------------

The first unit tied MPC's drain straight to the diode MNC, so MPC ran at
V_SD = 0.55 V against 0.25 V for MPB. Channel-length modulation made MNB and
the NMOS output copies carry 6 % more than I_R, which read as -5 mV of offset
at outp (tt). The diode MX was put between MPC and MNC, which lifts MPC's
drain to near v(a).

Gain error of 0.28 dB and THD of -46 dB
---------------------------------------

The NMOS output copy in moderate inversion has gds/gm near 2 % at
V_DS = V_GS, and outp swings against it, so the NMOS half of the output
current lost 3.5 % (tt). The copies MNP and MNN, and MNB in the unit, were given
cascodes (MKP, MKN, MKB) whose gates sit on MX's gate, so their drains are held
at gn, the drain voltage of MNC. Gain error fell to 0.13 dB and THD to -58 dB,
and the DC input current fell from 90 nA to 2 nA.

Disabled current of 32 nA at fast
---------------------------------

With en low, the tail NMOS (V_GS = 0, V_DS = 0.4 V) leaked 12 nA per unit at
ff and 70 C, fed from vdd through M3 and through gp's pull-up and M2. The tail
got a series switch MST (1u/4u) gated by en, so it leaks through a stack. The
bias blocks' own series switches and pb sink were lengthened to L = 8 um. The
macro now draws 12 nA.

Tail current 25 to 55 % high
----------------------------

A single 4u/4u tail on a 1u/4u diode gave 0.49 to 0.63 uA instead of 0.4 uA,
because the threshold of sg13_lv_nmos depends on width in weak inversion. The
tail is now four exact copies of the diode (0.42 to 0.44 uA). The same effect
set the Widlar ratio to K = 6.5 by simulation rather than by its formula.

vcm pin loaded by 70 to 130 nA
------------------------------

The replica battery's MNR had its drain at 0.5 V and its diode at 0.2 V, so it
sank more than MPR sourced and the difference flowed in the vcm pin. The
replica got its own MX and a cascode on MNR, as in the unit; the pin now moves
by 0.02 mV.

Gain of -0.48 dB at slow MOS with low R
---------------------------------------

At ss, 0.8 V and 0 C with bcs resistors, I_Q is high while V_GS is high too,
and MX lifted MPC's drain to 0.65 V, leaving MPC 0.15 V of V_SD against 0.21 V
for MPB. MX and the cascodes were widened from 1.5u/8u to 3u/8u, which lowers
gcas by about 50 mV. The gain at that crossing is now -0.34 dB. The crossing
stays in CI as the project's corner slow_lowr.

Loop gain below its budget (recorded attempts)
----------------------------------------------

The plan budgets 36 dB of loop gain at 10 kHz; the units reach 27 to 31 dB.

- Attempt 1: M3 and M4 from 4u/3u to 6u/6u for more output resistance at gp.
  The loop gain did not move (the output resistance is set by M2 and the gp
  loading), and the slow phase margin fell from 61 to 54 degrees. Reverted.

No spec row depends on this budget directly; THD and gain meet their rows with
margin. It stays open in the design note.

Bench errors
------------

- The first loop bench connected ``a`` and ``fb`` the wrong way round, so the
  probe sat on the wrong side of M1's gate and the loop gain read below one.
  The margin script refuses such data (it raises on a loop gain below one at
  the lowest frequency), which showed the error at once.
- The first bias bench timed vref's settling from both edges of the 1 % band;
  vref never overshoots, so one measure found nothing and voided the run. It
  now times the last crossing of the deviation from the final value.
- The gp_switch_polarity fault patch was cut before a comment beside MSN
  changed, so its context no longer matched and the fault check failed in CI
  with a rejected hunk. The patch was cut again from the current vi_unit.
