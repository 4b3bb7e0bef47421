lingm datasheet
===============

lingm is a linear transconductor for the always-on sensor domain of an MCU on
IHP SG13G2. Two floating-battery V-I units force each input voltage across
R = 200 kOhm, and complementary output mirrors subtract their battery currents,
so each output carries ``i(outp) = -i(outn) = (v(inp) - v(inn))/R`` with the
quiescent and common-mode currents cancelled. Into a load R_L = R the voltage
gain is 1. The macro runs from 0.8 to 0.9 V on about 5 uW and is enabled by
firmware, through the sequencer ``lingm_seq``, before each sample. It is
delivered as one drawn macro of 165.25 um x 176.02 um with its LEF abstract.

Unless a line says otherwise, every figure below comes from the sign-off run
named in the README (``bash .ci/run`` on a clean clone of commit 871fff0).
Figures marked extracted simulate gm_core, bias_tree and batt_bias as extracted
from their drawings (capacitance only), joined by the schematic top; figures
marked macro simulate the whole drawn lingm, top wiring included; figures
marked model come from the real-number model. Figures from make targets outside
CI name their target and the commit they ran on. Commits 601ebc2 and 8c677a9
carry the same circuits, layouts and benches as the sign-off run.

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
     - Metal2, the ring along the left edge
   * - vss
     - supply
     - vdd
     - ground, substrate tie ring
     - Metal1, left edge at y = 2.5 um
   * - inp, inn
     - in
     - vdd
     - differential input around vcm, 200 mVpp full scale
     - Metal3, top edge at x = 79.55 and 84.35 um
   * - vcm
     - in
     - vdd
     - input common-mode reference; carries only the replica's mismatch current
     - Metal4, right edge at y = 67.31 um
   * - ibias
     - in
     - vdd
     - 100 nA reference, sunk, also while disabled
     - Metal3, bottom edge at x = 10.40 um
   * - en
     - in
     - vdig
     - enable, high; driven by ``lingm_seq`` through a buffer on vdig
     - Metal4, right edge at y = 69.71 um
   * - outp, outn
     - out
     - vdd
     - currents ``±(v(inp) - v(inn))/R``
     - Metal4, top edge at x = 89.95 and 73.95 um

Positions are pin centres from the macro's lower left corner, as in the LEF.
The sequencer ``rtl/lingm_seq.sv`` runs on vdig from the always-on clock.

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
     - -0.292
     -
     - 0.111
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
     - -57.1
     - -57.1
     - -54.8
     - dB
     - extracted
   * - THD at 200 mVpp, 10 kHz, tt, slow and fast
     - ≤ -36
     - -57.1
     - -57.1
     - -56.2
     - dB
     - macro
   * - THD at 300 mVpp, 10 kHz (stretch)
     - ≤ -40
     - -49.3
     - -49.3
     - -45.3
     - dB
     - extracted
   * - -3 dB bandwidth
     - ≥ 250
     - 456
     - 635
     - 752
     - kHz
     - extracted
   * - settling from en to 1 %, vd = ±100 mV
     - ≤ 25 (8 stretch)
     - 4.92
     - 6.22
     - 8.21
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
     - 14.9
     - nA
     - extracted
   * - input offset, mean ± 3 sigma of 30 samples at tt
     - ±15
     - -10.05
     -
     - 8.17
     - mV
     - extracted
   * - phase margin of each unit's loop, 0.2 and 1 pF
     - ≥ 45
     - 57.8
     - 64.6
     - 73.2
     - deg
     - extracted
   * - battery voltage V_B
     - 85 to 115
     - 87.7
     - 101.2
     - 112.3
     - mV
     - extracted
   * - tail current of each unit, tt, slow and fast
     - 0.34 to 0.46
     - 0.377
     - 0.393
     - 0.404
     - uA
     - extracted bias_tree
   * - input noise density at 10 kHz
     - ≤ 300 (budget, unmet)
     - 382
     - 419
     - 462
     - nV/sqrt(Hz)
     - extracted
   * - model against circuit: wake, bandwidth, output at ±300 mV
     - ≤ 15 each
     - 0.57
     - 2.00, 7.12, 0.57
     - 7.74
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
each driven by a flip-flop in the routed netlist. The stretch wake of 8 us is
missed at slow_lowr only.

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

The circuit settles within 8.21 us of en at every nominal corner (slow_lowr the
longest). Thirty mismatch samples at slow_lowr settled within the time given
in the Wake section below, so a wait of 10 us is the least we recommend, and
25 us covers the specification's settle limit. At 32.768 kHz a count of 1
already waits 30.5 us. The wake bench programs 200 counts at 8 MHz.

Integration
-----------

- **Output load.** Each output drives a current. The gain is R_L/R, so R_L
  must be the kit's rhigh in R's geometry (four segments of 1.4 um x 48.4 um,
  200 kOhm at tt) returned to vcm, drawn beside the macro in the same
  direction; its own spread against R then cancels. Every figure above holds
  with 0.2 to 1 pF on each output.
- **Inputs.** The input current is a few nA, and the admittance at inp is
  what the loop leaves of 1/R once the battery NMOS sinks the resistor's
  current. From ``make input`` on commit 8c677a9 (extracted):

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

- **Enable.** en swings at vdig (1.08 to 1.32 V) and is taken by an inverter
  and by switches on vdd; an en above vdd only holds the PMOS switches harder
  off, so no level shifter is needed. Power vdd up before en rises. en reaches
  gates only, so with vdd at 0 V and en high no junction conducts and the
  oxide sees at most 1.32 V; the macro has not been simulated in that state.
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
- **Pins and abstract.** All nine pins lie on metal at the macro's edge, and
  the LEF obstructs Metal1 to TopMetal1 over the whole area.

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
     - 752
     - 414
     - 394
   * - slow_lowr
     - 722
     - 382
     - 358
   * - fast_lowv
     - 803
     - 462
     - 432

R_L adds 58 nV/sqrt(Hz) at tt. The plan's budget of 300 nV/sqrt(Hz) is not
met. The output copies and resistors alone make about 260 nV/sqrt(Hz) at tt and
300 at slow, so only another architecture or more supply would reach it (see
the failure notes). The bench also checks that the kit's rhigh makes thermal
noise: the R_L string's noise is 0.992 to 0.995 of ``sqrt(4kT R_L)``.

Supply and common-mode rejection
--------------------------------

From ``make rejection`` on commit 601ebc2 (bench ``rejection``, extracted, ac),
the ratio of the differential gain to the gain from vdd (PSRR) or from both
inputs together (CMRR), at 1 kHz, 10 kHz and 100 kHz. The differential ratios
of a perfectly matched drawing are over 100 dB, so the lowest of 30 mismatch
samples is given in every column.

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
common mode must stay near the vcm pin. ``make cm-window`` on commit 601ebc2
sweeps the common mode of both inputs with the vcm pin held at 0.50 V, at
200 mVpp and 10 kHz (bench ``thd_sweep``, extracted, 18 points from -200 to
+60 mV, edges interpolated). The window within 3 dB is taken against the THD
with the inputs at the pin.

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
closes fast: at every corner the inputs may sit from 200 mV below the pin to
37 mV above it. Below the pin the window is set by MKB's headroom and is wide.

Wake
----

After en rises, bias_tree brings up the tails and batt_bias raises vref 0.3 to
1.9 us after en (the model's T_REF over the corners), and each unit then slews
its battery gate. The unit whose input lies lower carries the larger battery
current and wakes first, so outp first swings past its final value before the
second unit catches up.

.. list-table:: Wake at vd = ±100 mV (bench ``wake``, extracted, sequencer through d_cosim)
   :header-rows: 1

   * - corner
     - settling (us)
     - overshoot (%)
   * - tt
     - 6.22
     - 53.4
   * - slow
     - 7.72
     - 53.2
   * - fast
     - 5.58
     - 44.8
   * - slow_lowr
     - 8.21
     - 39.3
   * - fast_lowv
     - 4.92
     - 60.2

The overshoot is a share of the final 100 mV step. The output must not be
sampled before ready. Thirty mismatch samples at slow_lowr (``signoff sim
signoff/lingm.toml wake --corner slow_lowr --samples 30`` on commit 8c677a9,
extracted) all settled, in 7.58 to 8.96 us, with an overshoot of 37 to 45 %;
23 of them exceed the 8 us of the stretch.

Disabled current
----------------

From ``make pd-split`` on commit 601ebc2 at fast (0.9 V, 70 C), with each
block's vdd through its own source: bias_tree 4.57 nA, batt_bias 2.66 nA and
gm_core 7.71 nA, 14.9 nA in all. The bench reference is not included; the
ibias pin sinks it as described under Integration.

Duty cycle
----------

From ``make duty-cycle`` with the bench of commit 7e0ef2a and the model's
parameters at tt from commit 601ebc2: 1000 samples at 1 kHz on the sequencer
at 8 MHz and the model, each sample a full-scale step from the last (vd
alternating between +100 and -100 mV), judged against the model's own settled
outputs (98.8 and -99.2 mV) within 1 mV.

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

At 6 us every sample is read before the output has settled, since the model
wakes in 6.1 to 6.3 us at tt. Each sample is enabled for its count plus one
clock, and the charge scales with that time at about 5.8 uA.

Sequencer
---------

The stock OpenROAD flow on ihp-sg13g2 takes ``lingm_seq`` to 84 cells
(1214 um2, run of ``signoff sim signoff/lingm.toml flow`` on commit 63089eb,
the same RTL), with no routing violation and a worst slack of 0.434 ns at slow
and 0.183 ns at fast at 8 MHz with a 5 % derate (hold in both; setup slack is
about 99 ns). The flow's power estimate at 8 MHz with an input activity of 0.1
is 12.2 uW at fast, most of it the flip-flops' clock pins, so an always-on
clock well below 8 MHz costs the integrator less than lingm itself.

Area and views
--------------

The macro is 165.25 um x 176.02 um (29087 um2, signoff's lvs figure). Its
leaves are gm_core (147.3 um x 98.2 um, 14466 um2), batt_bias (129.3 um x
59.8 um, 7730 um2) and bias_tree (20.0 um x 50.5 um, 1010 um2). The delivered
views are the SPICE netlists (cells/), the GDS and the LEF abstract (built by
``make gds`` into build/gds and build/lef), the real-number model
(model/lingm_model.sv) and this datasheet.

.. image:: lingm_layout.png
   :width: 600

Real-number model
-----------------

``model/lingm_model.sv`` has lingm's ports, with outp and outn given as
voltages into the specified load. It models gm = 1/R, each unit's loop with
its dominant pole, unity gain and second pole, the outputs on the copies'
saturation knees, node a's saturation, the one-sided battery cut-off and the
low-side limit, offset, and the wake of each unit on its own. Its parameters
come from block simulations at each corner (design note, "Real-number model"),
and its testbench with known answers passes in Icarus Verilog and in Verilator
(``make model-check``).

.. list-table:: Model against the circuit (bench ``model``)
   :header-rows: 1

   * - corner
     - wake, model / circuit at +100 mV (us)
     - wake error (%)
     - bandwidth, model / circuit (kHz)
     - bandwidth error (%)
     - output error at ±300 mV (%)
   * - tt
     - 6.25 / 6.22
     - 2.00
     - 682 / 636
     - 7.12
     - 0.57
   * - slow
     - 7.46 / 7.72
     - 3.43
     - 812 / 754
     - 7.74
     - 1.85
   * - fast
     - 5.81 / 5.58
     - 5.65
     - 476 / 456
     - 4.20
     - 0.75
   * - slow_lowr
     - 8.33 / 8.21
     - 1.97
     - 626 / 590
     - 6.06
     - 3.61
   * - fast_lowv
     - 5.04 / 4.92
     - 4.16
     - 614 / 576
     - 6.57
     - 1.19

The circuit's wake here is driven by a plain enable pulse through 1 kOhm.

From ``make spectra`` on commit 601ebc2, with the model's parameters at tt:
THD at 10 kHz against amplitude, and at 200 mVpp against frequency, beside the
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

The model agrees with the transistors within 1.5 dB from 200 to 500 mVpp, where
the battery cut-off and the loop near it set the distortion. Below 200 mVpp it
reads 4 to 6 dB low, because it leaves out the weak distortion of the copies.
The transistors were not simulated against frequency.

Curves
------

All at tt on the extracted leaves, made by ``doc/plot_curves.py`` through
``make curves`` on commit 601ebc2 (matplotlib needed), with the model's THD
from ``make spectra``.

.. image:: curve_gain_phase.png
   :width: 480

.. image:: curve_thd.png
   :width: 480

.. image:: curve_wake.png
   :width: 480

.. image:: curve_noise.png
   :width: 480
