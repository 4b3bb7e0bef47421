lingm datasheet
===============

lingm is a linear transconductor for the always-on sensor domain of an MCU on
IHP SG13G2. Two floating-battery V-I units force each input voltage across
R = 200 kOhm, and complementary output mirrors subtract their battery currents,
so each output carries ``i(outp) = -i(outn) = (v(inp) - v(inn))/R`` with the
quiescent and common-mode currents cancelled. Into a load R_L = R the voltage
gain is 1. The macro runs from 0.8 to 0.9 V on about 5 uW and is enabled by
firmware, through the sequencer ``lingm_seq``, before each sample. A wake
assist holds both units at their quiescent point until a self-timed release,
and a 6-bit trim DAC on each output cancels the offset. It is delivered as one
drawn macro of 259.92 um x 277.83 um with its LEF abstract.

Unless a line says otherwise, every figure below comes from the sign-off run
``bash .ci/run`` on a clean clone of commit bf34bce, whose figures the README's
table gives. Figures marked extracted simulate gm_core, bias_tree, batt_bias,
wake_assist and both trim_dac as extracted from their drawings (capacitance
only), joined by the schematic top; figures marked macro simulate the whole
drawn lingm, top wiring included; figures marked model come from the
real-number model. Figures from make targets outside CI name their target and
the commit they ran on. Those on commits 601ebc2 and 8c677a9 come from the
circuit before the wake assist and the trim DACs, and have not been run again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
     - pin
   * - vdd
     - supply
     - vdd
     - 0.8 to 0.9 V
     - TopMetal1, a ring 2 um wide at the macro's edge on all four sides
   * - vss
     - supply
     - vdd
     - ground, substrate tie ring
     - TopMetal1, a ring 2 um wide 4 um inside the edge on all four sides
   * - inp, inn
     - in
     - vdd
     - differential input around vcm, 200 mVpp full scale
     - Metal3, top edge at x = 127.56 and 132.36 um
   * - vcm
     - in
     - vdd
     - input common-mode reference; sinks a few nA (see Integration)
     - Metal4, left edge at y = 82.83 um
   * - ibias
     - in
     - vdd
     - 100 nA reference, sunk, also while disabled
     - Metal3, bottom edge at x = 9.40 um
   * - en
     - in
     - vdig
     - enable, high; driven by ``lingm_seq`` through a buffer on vdig
     - Metal4, left edge at y = 85.23 um
   * - outp, outn
     - out
     - vdd
     - currents ``±(v(inp) - v(inn))/R``
     - Metal4, top edge at x = 137.96 and 121.96 um
   * - trim_p5 .. trim_p0
     - in
     - vdig
     - trim code of outp: bit 5 the sign (high sinks), bits 4 to 0 the
       magnitude; all low when untrimmed (see Offset trim)
     - Metal3, top edge at x = 139.56, 141.16, 142.76, 144.36, 145.96 and
       147.56 um
   * - trim_n5 .. trim_n0
     - in
     - vdig
     - trim code of outn, as trim_p
     - Metal3, top edge at x = 120.36, 118.76, 117.16, 115.56, 113.96 and
       112.36 um

Positions are pin centres from the macro's lower left corner, as in the LEF.
Each signal pin is a strip 0.3 um wide that reaches the edge. The sequencer
``rtl/lingm_seq.sv`` runs on vdig from the always-on clock.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - always-on clock, 32.768 kHz to 8 MHz
   * - rst_n
     - in
     - asynchronous reset, low
   * - start
     - in
     - sample request, held across one rising edge while idle, where it raises en
   * - wake_cycles[7:0]
     - in
     - clock cycles from en to ready (0 counts as 1)
   * - sampled
     - in
     - sample taken, or wake abandoned; en and ready fall at the next rising edge
   * - en
     - out
     - enable of lingm, a flip-flop output
   * - ready
     - out
     - lingm has been enabled for the programmed count, a flip-flop output

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - vdd
     - 0.80
     - 0.85
     - 0.90
     - V
   * - vdig
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - vcm pin
     -
     - 0.50
     -
     - V
   * - inputs' common mode against the vcm pin, THD ≤ -36 dB at every corner
       with nominal devices (see Input common-mode window)
     - -200
     - 0
     - +37
     - mV
   * - differential input
     -
     - 200
     - 300
     - mVpp
   * - ibias
     -
     - 100
     -
     - nA
   * - load on each output: R_L = R (four rhigh segments of 1.4 um x 48.4 um) to vcm, with
     - 0.2
     -
     - 1.0
     - pF
   * - input source resistance
     -
     - 10
     -
     - kOhm
   * - clock of lingm_seq
     - 0.032768
     -
     - 8
     - MHz

The corners are tt (0.85 V, 27 C), slow (ss, 0.8 V, 0 C, wcs resistors and
capacitors) and fast (ff, 0.9 V, 70 C, bcs), and the project's own crossings
slow_lowr (ss, 0.8 V, 0 C, bcs) and fast_lowv (ff, 0.8 V, 70 C, wcs).

Results
-------

Min and max are taken over the five corners where a row holds at every corner.
Limits marked own are the project's rows beside the specification's. Every
figure here was taken with both trim codes at zero, except the three wake rows
(codes at zero and at -15), the trim rows and the residual offset after trim.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - min
     - typ (tt)
     - max
     - unit
     - source
   * - gain, transient, 200 mVpp at 10 kHz
     - ±0.5
     - -0.153
     - -0.086
     - -0.086
     - dB
     - extracted
   * - gain over 30 mismatch samples, slow and slow_lowr
     - ±0.5
     - -0.303
     -
     - 0.049
     - dB
     - extracted
   * - gain, ac at 1 kHz
     - ±0.5
     - -0.136
     - -0.075
     - -0.075
     - dB
     - extracted
   * - THD at 200 mVpp, 10 kHz
     - ≤ -36
     - -57.0
     - -57.0
     - -54.5
     - dB
     - extracted
   * - THD at 200 mVpp, 10 kHz, tt, slow and fast
     - ≤ -36
     - -57.0
     - -57.0
     - -56.1
     - dB
     - macro
   * - THD at 300 mVpp, 10 kHz (stretch)
     - ≤ -40
     - -49.2
     - -49.2
     - -45.2
     - dB
     - extracted
   * - -3 dB bandwidth
     - ≥ 250
     - 453
     - 622
     - 726
     - kHz
     - extracted
   * - settling from en to 1 %, vd = ±100 mV, codes at zero and at -15
     - ≤ 25 (8 stretch)
     - 5.85
     - 6.10
     - 6.69
     - us
     - extracted, sequencer in d_cosim
   * - overshoot of the wake, as a share of the step
     - ≤ 10 (own)
     - 3.15
     - 3.38
     - 5.09
     - %
     - extracted, sequencer in d_cosim
   * - settling over 30 mismatch samples, slow_lowr
     - ≤ 8 (own)
     - 6.36
     -
     - 6.80
     - us
     - extracted, sequencer in d_cosim
   * - enabled power, 100 nA reference included
     - ≤ 8
     -
     - 5.16
     -
     - uW
     - extracted
   * - disabled vdd current at fast (0.9 V, 70 C)
     - ≤ 20
     -
     -
     - 15.8
     - nA
     - extracted
   * - input offset at code zero, mean ± 3 sigma of 30 samples at tt
     - ±15
     - -9.06
     -
     - 10.77
     - mV
     - extracted
   * - residual offset after the trim search, mean ± 3 sigma of 30 samples
       at tt
     - ±1 (own)
     - -0.53
     -
     - 0.68
     - mV
     - extracted
   * - trim range at the input, smallest of codes +31 and -31 on both outputs
     - ≥ 15 (own)
     - 15.88
     - 18.46
     - 21.07
     - mV
     - extracted
   * - largest trim step at the input between adjacent codes
     - ≤ 0.75 (own)
     - 0.519
     - 0.603
     - 0.710
     - mV
     - extracted
   * - trim DAC step, tt, slow and fast
     - 0.55 to 0.668 (own)
     - 0.583
     - 0.588
     - 0.593
     - % of I_Q
     - extracted trim_dac and bias blocks
   * - release of the wake assist after en, tt, slow and fast
     - 1.8 to 3.4 (own)
     - 2.25
     - 2.84
     - 3.33
     - us
     - extracted wake_assist, bias blocks and gm_core
   * - phase margin of each unit's loop, 0.2 and 1 pF
     - ≥ 45
     - 57.8
     - 64.7
     - 73.4
     - deg
     - extracted
   * - battery voltage V_B
     - 85 to 115 (own)
     - 87.7
     - 101.2
     - 112.3
     - mV
     - extracted
   * - tail current of each unit, tt, slow and fast
     - 0.34 to 0.46 (own)
     - 0.377
     - 0.393
     - 0.404
     - uA
     - extracted bias_tree
   * - input noise density at 10 kHz
     - ≤ 300 (own budget, unmet)
     - 382
     - 419
     - 463
     - nV/sqrt(Hz)
     - extracted
   * - model against circuit: wake, bandwidth, output at ±300 mV, trim at
       ±31
     - ≤ 15 each
     - 0.05
     - 9.16, 7.58, 0.56, 0.59
     - 14.38
     - %
     - model and extracted
   * - sequencer flow at 8 MHz: violations; slack at slow, fast
     - 0; ≥ 0
     -
     - 0; 0.434, 0.183
     -
     - ns
     - OpenROAD flow

The sequencer's self-checking bench, its reset test and the same bench on the
routed netlist gave no failure and no unknown output, and en and ready are
each driven by a flip-flop in the routed netlist. In this run the stretch wake
of 8 us is met at every corner, at codes zero and -15, and by each of the 30
mismatch samples at slow_lowr. The run takes neither full-scale sinking codes
nor inputs above vcm. Trimmed parts with sinking codes and the inputs at the
top of the common-mode window were seen to need more than 10 us at the slow
corners, so for them the stretch is not met (Enable sequence).

Enable sequence
---------------

``lingm_seq`` raises en at the first rising edge at which start is high, and
ready after ``wake_cycles`` further edges. The output may be sampled once ready
is high. A pulse on sampled drops en and ready at the next edge; the same pulse
during the wake abandons it, and ready never rises.

.. list-table::
   :header-rows: 1

   * - clock
     - one count
     - count for 10 us
     - count for 25 us
     - longest wait (count 255)
   * - 8 MHz
     - 125 ns
     - 80
     - 200
     - 31.9 us
   * - 4 MHz
     - 250 ns
     - 40
     - 100
     - 63.8 us
   * - 1 MHz
     - 1 us
     - 10
     - 25
     - 255 us
   * - 32.768 kHz
     - 30.5 us
     - 1
     - 1
     - 7.8 ms

At trim code zero the circuit settles within 4.90 us of en at every nominal
corner, and each of 30 mismatch samples at slow_lowr within 5.05 us (Wake
below), so for a part at code zero a wait of 10 us is the least we recommend.
With both codes at -15 it settles within 6.69 us at the nominal corners and
6.80 us over the 30 samples. Trimmed parts with sinking codes and the inputs at
the top of the common-mode window were seen to need more than 10 us at the slow
corners, so for a trimmed part we recommend the count for 25 us (200 at 8 MHz),
which is also the specification's settle limit. At 32.768 kHz a count
of 1 already waits 30.5 us. The wake bench programs 200 counts at 8 MHz.

Offset trim
-----------

Each output has its own trim DAC, a signed current into that output:
trim_p5..trim_p0 for outp and trim_n5..trim_n0 for outn. The code is
sign-magnitude, not two's complement. With bit 5 low, bits 4 to 0 give a
code of +0 to +31, which sources current into the output and raises it; with
bit 5 high the same bits give -0 to -31, which sink current from it and lower
it. Code -1 is 100001, and 111111 is -31. 000000 and 100000 are both code
zero.

- **Levels.** The pins swing at vdig (1.08 to 1.32 V), as en does. Each
  reaches gates only, and a high pin holds its PMOS hard off, so no level
  shifter is needed. No pin may be left floating: an open gate leaves its bit
  undefined.
- **Untrimmed.** An untrimmed part has every trim pin low, code zero, which
  puts no gate on gpq. Every figure of this datasheet not marked otherwise is
  at code zero.
- **When to set.** Set the codes while en is low and hold them while it is
  high. The selected bits' gates hang on gpq, which sets the battery current of
  both units and of the replica, so a code change while enabled moves gpq and
  disturbs both outputs until it settles again; a sweep that stepped its codes
  while enabled left transients of 18 mV still settling after 4 us (failure
  notes, "Trim sweep that never settled"). While disabled gpq sits at vdd and
  the DACs draw nothing, whatever the code.

The step is a fixed share of I_Q (row dac_step above), so at the input it is a
fixed share of V_B and follows it over the corners. From the trim sweep (bench
``trim_sweep``, extracted, no mismatch, each code from its own enable edge,
input-referred through the gain at vd = +20 mV):

.. list-table:: Trim at the input (mV)
   :header-rows: 1

   * - corner
     - range, smallest of codes +31 and -31 on both outputs
     - largest step
     - smallest step
   * - tt
     - 18.46
     - 0.603
     - 0.580
   * - slow
     - 17.81
     - 0.587
     - 0.558
   * - fast
     - 19.13
     - 0.647
     - 0.600
   * - slow_lowr
     - 15.88
     - 0.519
     - 0.499
   * - fast_lowv
     - 21.07
     - 0.710
     - 0.653

The range covers the specification's untrimmed offset limit of ±15 mV at every
corner.

**Finding the code.** Firmware finds both codes as the trim search (bench
``trim``) does. Hold inp and inn at the same voltage, at the vcm pin's, and
read each output's voltage across its R_L against vcm. Bisect both codes at
once over six wakes, starting at code zero: before each wake set the codes with
en low, then enable, read both outputs 25 us after en and disable. An output
that reads above vcm takes the lower half of its remaining range and one below
takes the upper half, so the six codes are 0, then ±16, then steps of 8, 4, 2
and 1 from the last. Keep for each output the code, of the six run, whose
reading lay nearest vcm. Over the 30 mismatch samples at tt the search found
codes of -14 to +9 on outp and -10 to +15 on outn, and left a residual of -0.53
/ +0.68 mV (mean ∓ 3 sigma, the larger of the two outputs) against -9.06 /
+10.77 mV at code zero. The codes found at tt have not been run at other
corners for this datasheet; ``make trim-datasheet`` holds them at slow and
fast.

Integration
-----------

- **Output load.** Each output drives a current. The gain is R_L/R, so R_L
  must be the kit's rhigh in R's geometry (four segments of 1.4 um x 48.4 um,
  200 kOhm at tt) returned to vcm, drawn beside the macro in the same
  direction; its own spread against R then cancels. Every figure above holds
  with 0.2 to 1 pF on each output.
- **Inputs.** The input current is a few nA, and the admittance at inp is
  what the loop leaves of 1/R once the battery NMOS sinks the resistor's
  current. From ``make input`` on commit 8c677a9 (extracted), the circuit
  before the wake assist and the trim DACs:

  .. list-table::
     :header-rows: 1

     * - corner
       - current at vd = 0, +100, -100 mV (nA)
       - capacitance at 10 / 100 kHz (fF)
       - conductance at 10 / 100 kHz (nS)
     * - tt
       - 3.39, 2.09, 3.62
       - 701 / 681
       - -15 / 65
     * - slow
       - 1.34, 1.09, 0.45
       - 567 / 555
       - 6 / 63
     * - fast
       - 5.89, 5.37, 5.92
       - 920 / 873
       - -5 / 129

- **vcm pin.** The pin takes the difference between the replica battery's
  PMOS and NMOS currents, each I_Q (0.37 to 0.76 uA). Enabled and with nominal
  devices it sinks 0.4 nA at slow_lowr, 1.3 nA at slow, 3.4 nA at tt, 5.9 nA
  at fast and 6.8 nA at fast_lowv (bench ``bias``, the drawn bias blocks, the
  pin fed from 0.50 V through 10 kOhm). A mismatch of 1 % between the two
  halves moves it by 1 % of I_Q, about 5 nA at tt. No run of the project has
  measured the pin with mismatch or while disabled, so the vcm source should
  be sized with margin over these figures.
- **Enable.** en swings at vdig (1.08 to 1.32 V) and is taken by an inverter
  and by switches on vdd; an en above vdd only holds the PMOS switches harder
  off, so no level shifter is needed. Power vdd up before en rises. en and
  the trim pins reach gates only, so with vdd at 0 V and a pin high no
  junction conducts and the oxide sees at most 1.32 V; the macro has not been
  simulated in that state.
- **Trim pins.** Drive all twelve from vdig logic, low for an untrimmed part,
  and change them only while en is low (Offset trim).
- **Reference while disabled.** The ibias pin sinks the 100 nA reference
  while lingm is disabled, through the feedback resistor and the nb switch, at
  5.2 mV (bench ``pd`` at fast, extracted). The specification's disabled
  current leaves it out, so the integrator gates the reference with en. No
  series switch opens the pin, because the charge that an open pin gathers at
  the reference's compliance would land on nb at wake and run the tails at
  many times their current.
- **Decoupling.** vdd carries about 6 uA with no fast edges beside the wake.
  The macro holds no decoupling capacitor of its own; the benches feed vdd
  from an ideal source, so the integrator's supply network must keep the vdd
  ripple small against the PSRR below.
- **Pins and abstract.** The sixteen pins at the top edge (inp, inn, outp,
  outn and the twelve trim pins), en and vcm at the left edge and ibias at the
  bottom edge are strips of Metal3 or Metal4 that reach the edge. vdd and vss
  are the two TopMetal1 rings, so a chip's grid can land on either from any
  side. The LEF obstructs GatPoly and Metal1 inside a rim of 4.5 um, Metal2
  over the whole area, Metal3 and Metal4 inside a rim of 0.65 um except a
  channel around each pin on its own layer, Metal5 inside a rim of 0.65 um,
  and TopMetal1 only over x = 74.24 to 251.86 um, y = 11.38 to 126.81 um. In
  the routing bench of lingm_macro, OpenROAD placed the LEF at eight places in
  a die with a 50 um border and routed every signal pin to the die's edge,
  with no violation and no unconnected pin.

Noise
-----

The input-referred density from .noise on the whole circuit, with R_L and the
10 kOhm sources included (bench ``noise``, extracted):

.. list-table:: Input noise density (nV/sqrt(Hz))
   :header-rows: 1

   * - corner
     - 1 kHz
     - 10 kHz
     - 10 kHz, outp - outn
   * - tt
     - 759
     - 419
     - 391
   * - slow
     - 781
     - 437
     - 401
   * - fast
     - 753
     - 414
     - 395
   * - slow_lowr
     - 722
     - 382
     - 358
   * - fast_lowv
     - 806
     - 463
     - 433

R_L adds 58 nV/sqrt(Hz) at tt. The plan's budget of 300 nV/sqrt(Hz) is not
met. The output copies and resistors alone make about 260 nV/sqrt(Hz) at tt and
300 at slow, so only another architecture or more supply would reach it (see
the failure notes). The bench also checks that the kit's rhigh makes thermal
noise: the R_L string's noise is 0.992 to 0.995 of ``sqrt(4kT R_L)``.

Supply and common-mode rejection
--------------------------------

From ``make rejection`` on commit 601ebc2 (bench ``rejection``, extracted, ac),
the circuit before the wake assist and the trim DACs: the ratio of the
differential gain to the gain from vdd (PSRR) or from both inputs together
(CMRR), at 1 kHz, 10 kHz and 100 kHz. The differential ratios of a perfectly
matched drawing are over 100 dB, so the lowest of 30 mismatch samples is given
in every column.

.. list-table:: Rejection in dB at 1 / 10 / 100 kHz, lowest of 30 samples
   :header-rows: 1

   * - corner
     - PSRR, outp
     - PSRR, outp - outn
     - CMRR, outp
     - CMRR, outp - outn
   * - tt
     - 57.5 / 57.4 / 47.0
     - 59.4 / 59.3 / 54.6
     - 31.4 / 31.0 / 20.8
     - 29.4 / 29.4 / 29.3
   * - slow
     - 55.5 / 55.3 / 43.8
     - 55.6 / 55.6 / 52.5
     - 28.6 / 28.4 / 20.2
     - 28.3 / 28.3 / 28.3
   * - fast
     - 56.4 / 56.4 / 49.1
     - 61.5 / 61.4 / 57.1
     - 32.6 / 32.2 / 21.5
     - 30.6 / 30.6 / 30.6

The common-mode rejection is low because a common-mode input moves both
battery currents together and the copies cancel it only to their matching.
An integrator who needs more should drive inp and inn from a source whose
common mode is vcm.

Input common-mode window
------------------------

The battery holds only V_B (about 100 mV) above each input, so the inputs'
common mode must stay near the vcm pin. ``make cm-window`` on commit 601ebc2,
the circuit before the wake assist and the trim DACs, sweeps the common mode
of both inputs with the vcm pin held at 0.50 V, at 200 mVpp and 10 kHz (bench
``thd_sweep``, extracted, nominal devices, 18 points from -200 to +60 mV,
edges interpolated). The window within 3 dB is taken against the THD with the
inputs at the pin.

.. list-table:: Inputs' common mode against the vcm pin (mV)
   :header-rows: 1

   * - corner
     - THD at the pin (dB)
     - THD ≤ -36 dB
     - THD within 3 dB
   * - tt
     - -57.1
     - below -200 to +50
     - below -200 to +16
   * - slow
     - -56.2
     - below -200 to +47
     - below -200 to +16
   * - fast
     - -56.5
     - below -200 to +52
     - below -200 to +16
   * - slow_lowr
     - -55.6
     - below -200 to +37
     - -126 to +11
   * - fast_lowv
     - -54.8
     - below -200 to above +60
     - -128 to +27

Above the pin the upper battery reaches cut-off at each peak, so the window
closes fast. With nominal devices the inputs may sit from 200 mV below the pin
to 37 mV above it at every corner, and at slow_lowr +37 mV is the edge itself,
with no margin. Mismatch samples with the inputs 37 mV above the pin at
slow_lowr were seen to exceed -36 dB, so a design that must meet -36 dB on
every part keeps the inputs' common mode further below that edge. Below the
pin the window is set by MKB's headroom and is wide.

Wake
----

After en rises, bias_tree brings up the tails and batt_bias raises vref 0.3 to
1.9 us after en (the model's T_REF over the corners). Meanwhile the wake assist
holds each unit's gp, gn and gcas on batt_bias's quiescent gates gpq, gnq and
gcasq, pulling the tied gates down from vdd with twenty copies of nb and
landing them on a diode of ten MPQ fingers. It lets go at a self-timed release,
2.25 to 3.33 us after en at tt, slow and fast (row release_time above), and
each unit then settles from its quiescent point. With a trim code set, the
selected DAC bits' gates hang on gpq too and add to the tied node's charge, so
the trimmed wake is slower and overshoots more.

.. list-table:: Wake (bench ``wake``, extracted, sequencer through d_cosim)
   :header-rows: 1

   * - corner
     - code zero: settling at +100 mV, -100 mV, and after en low for one clock (us)
     - code zero: largest overshoot (%)
     - both codes at -15, +100 mV: settling (us)
     - both codes at -15: overshoot (%)
   * - tt
     - 4.23, 4.18, 4.37
     - 0.48
     - 6.10
     - 3.38
   * - slow
     - 4.75, 4.57, 4.90
     - 0.24
     - 6.69
     - 5.09
   * - fast
     - 3.80, 3.92, 3.91
     - 0.58
     - 5.85
     - 3.15
   * - slow_lowr
     - 4.49, 4.51, 4.63
     - 0.58
     - 6.55
     - 5.04
   * - fast_lowv
     - 3.83, 3.85, 3.94
     - 0.47
     - 5.98
     - 3.91

Settling is timed from the last en edge to the last time outp leaves a band
of 1 mV around its final value; the overshoot is a share of the final step. In
the third run en drops for one 8 MHz clock 2.5 us into the wake, and the assist
rearms. Over 30 mismatch samples at slow_lowr (row wake_mismatch) the circuit
settled in 4.28 to 5.05 us at code zero, with at most 0.91 % overshoot, and in
6.36 to 6.80 us at codes of -15, with 3.0 to 7.3 %. The output must not be
sampled before ready.

Disabled current
----------------

Disabled, the macro draws 15.8 nA from vdd at fast (0.9 V, 70 C; bench ``pd``,
extracted, both codes at zero). Split by block, with each block's vdd through
its own source, it has been run only on the circuit before the wake assist and
the trim DACs (``make pd-split`` on commit 601ebc2, at fast): bias_tree
4.57 nA, batt_bias 2.66 nA and gm_core 7.71 nA, 14.9 nA in all. The bench
reference is not included; the ibias pin sinks it as described under
Integration.

Duty cycle
----------

From ``make duty-cycle`` with the bench of commit 7e0ef2a and the model's
parameters at tt from commit 601ebc2, the model of the circuit before the wake
assist and the trim DACs: 1000 samples at 1 kHz on the sequencer at 8 MHz and
the model, each sample a full-scale step from the last (vd alternating between
+100 and -100 mV), judged against the model's own settled outputs (98.8 and
-99.2 mV) within 1 mV.

.. list-table::
   :header-rows: 1

   * - wake count
     - samples off by more than 1 mV
     - average vdd current (nA)
     - charge a sample (pC)
   * - 10 us
     - 0
     - 58.7
     - 58.7
   * - 7 us
     - 0
     - 40.8
     - 40.8
   * - 6 us
     - 1000
     - 34.8
     - 34.8

At 6 us every sample was read before the output had settled, since that model
woke in 6.1 to 6.3 us at tt; the delivered circuit's model wakes in 3.8 to
3.9 us at tt (bench ``model``). Each sample is enabled for its count plus one
clock, and the charge scales with that time at about 5.8 uA.

Sequencer
---------

The stock OpenROAD flow on ihp-sg13g2 takes ``lingm_seq`` to 84 cells
(1214 um2, the flow bench of the sign-off run), with no routing violation and
a worst slack of 0.434 ns at slow and 0.183 ns at fast at 8 MHz with a 5 %
derate (hold in both; setup slack is about 99 ns). The flow's power estimate
at 8 MHz with an input activity of 0.1 is 12.2 uW at fast, most of it the
flip-flops' clock pins, so an always-on clock well below 8 MHz costs the
integrator less than lingm itself.

Area and views
--------------

The macro is 259.92 um x 277.83 um (72214 um2, signoff's lvs figure). Its
leaves are gm_core (147.3 um x 98.2 um, 14466 um2), batt_bias (129.3 um x
59.8 um, 7730 um2), bias_tree (20.0 um x 50.5 um, 1010 um2), wake_assist
(90.7 um x 72.8 um, 6603 um2) and trim_dac (90.8 um x 71.6 um, 6500 um2,
placed twice). The delivered views are the SPICE netlists (cells/), the GDS
and the LEF abstract (built by ``make gds`` into build/gds and build/lef), the
real-number model (model/lingm_model.sv) and this datasheet.

.. image:: lingm_layout.png
   :width: 600

Real-number model
-----------------

``model/lingm_model.sv`` has lingm's ports, with outp and outn given as
voltages into the specified load and each trim code as a 6-bit vector. It
models gm = 1/R, each unit's loop with its dominant pole, unity gain and
second pole, the outputs on the copies' saturation knees, node a's saturation,
the one-sided battery cut-off and the low-side limit, offset, the wake assist's
hold of both units on the quiescent gates until its release and each unit's
settling after it, and each trim DAC as a signed current into its output that
follows the bias's wake. Its parameters come from block simulations at each
corner (design note, "Real-number model"), and its testbench with known answers
passes in Icarus Verilog and in Verilator (``make model-check``).

.. list-table:: Model against the circuit (bench ``model``)
   :header-rows: 1

   * - corner
     - wake, model / circuit at +100 and -100 mV (us)
     - wake error (%)
     - bandwidth, model / circuit (kHz)
     - bandwidth error (%)
     - output error at ±300 mV (%)
     - trim error at ±31 (%)
   * - tt
     - 3.90 / 4.23, 3.80 / 4.19
     - 9.16
     - 671 / 623
     - 7.58
     - 0.56
     - 0.59
   * - slow
     - 4.08 / 4.76, 4.23 / 4.58
     - 14.38
     - 791 / 727
     - 8.84
     - 1.86
     - 0.68
   * - fast
     - 3.64 / 3.80, 3.69 / 3.92
     - 6.02
     - 473 / 454
     - 4.05
     - 0.99
     - 0.05
   * - slow_lowr
     - 4.31 / 4.50, 4.29 / 4.52
     - 5.01
     - 618 / 581
     - 6.40
     - 3.61
     - 0.67
   * - fast_lowv
     - 3.44 / 3.83, 3.39 / 3.85
     - 12.06
     - 605 / 568
     - 6.57
     - 1.55
     - 0.14

The circuit's wake here is driven by a plain enable pulse through 1 kOhm, with
both codes at zero; each error is the larger of the two cases.

From ``make spectra`` on commit 601ebc2, with the model's parameters at tt,
the model and the circuit before the wake assist and the trim DACs: THD at
10 kHz against amplitude, and at 200 mVpp against frequency, beside the
transistors (the thd_sweep runs of ``make curves``, extracted).

.. list-table:: THD against amplitude at 10 kHz, tt (dB)
   :header-rows: 1

   * - mVpp
     - 50
     - 100
     - 200
     - 300
     - 400
     - 500
   * - model
     - -78.6
     - -70.1
     - -58.6
     - -49.1
     - -37.1
     - -24.1
   * - transistors, extracted
     - -72.6
     - -65.8
     - -57.1
     - -49.3
     - -38.0
     - -24.9

.. list-table:: Model THD against frequency at 200 mVpp, tt (dB)
   :header-rows: 1

   * - kHz
     - 1
     - 2
     - 5
     - 10
     - 20
     - 50
     - 100
     - 200
   * - model
     - -69.3
     - -67.9
     - -63.7
     - -58.6
     - -52.9
     - -45.2
     - -40.0
     - -36.4

The model agreed with the transistors within 1.5 dB from 200 to 500 mVpp,
where the battery cut-off and the loop near it set the distortion. Below
200 mVpp it read 4 to 6 dB low, because it leaves out the weak distortion of
the copies. The transistors were not simulated against frequency.

Curves
------

All at tt on the extracted leaves of the circuit before the wake assist and
the trim DACs, made by ``doc/plot_curves.py`` through ``make curves`` on
commit 601ebc2 (matplotlib needed), with the model's THD from ``make
spectra``, and not made again since. The wake curve in particular shows that
circuit's unassisted wake, which overshoots by about half the step, not the
delivered wake of the Wake section.

.. image:: curve_gain_phase.png
   :width: 480

.. image:: curve_thd.png
   :width: 480

.. image:: curve_wake.png
   :width: 480

.. image:: curve_noise.png
   :width: 480
