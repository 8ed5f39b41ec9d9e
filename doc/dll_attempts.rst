Pulse timing loop attempts
==========================

The first pulse timing loop was replaced. It timed the MN1 pulse from the comparator's
falling CLK edge, which comes 9.4 to 16.9 us after the crossing at the six corners and over
20 us in some mismatch samples, its controlled delay grew from 13.5 to about 86 us per volt
above 1 V, and its latches changed state within one simulator step with no input that could
set them. It never locked on the dll bench. The second loop, now in ``cells/dll.spice``, times
only from the rising CLK edge: MP1 from the edge and MN1 from the MP1 loop's E0. The pulse
timing loop page describes it. This page records each attempt to close either loop on
``zc_comp`` and the resonator test load, what was run and what it showed, and every open
figure stands in ``signoff/pending``.

First loop, attempt 1: the cell as first drawn
----------------------------------------------

The cell of commit ffda168 was closed on ``zc_comp``, ``bias`` and the resonator with ideal
1 kOhm switches, from development decks that were not committed. With both controls started
at 0.84 V at tt_27, most periods held one window, but:

- An up decision moved VTOP by about 120 mV and a down decision by about 9 mV. The pump's
  pfet source was w=0.42, l=0.5 on VBP and its nfet w=0.42, l=0.5 on VBN. At that length the
  pfet carried some thirteen times the nfet's current, so one up step was about 1.1 us of
  delay, and the MP1 pulse hunted across its extreme.
- Some periods held a second window, or none. In each case that was traced, a latch changed
  state with no input that could set it: the E latch of the MN1 loop, the D latch, or the
  T_ON detector, armed in the same simulator step as its ramp started.
- With the controls free, the MN1 pulse stayed 1.5 to 2.5 us late while VBOT fell one step
  per period, because the comparator's falling delay grew by about as much per period, with
  LP started away from its steady value.

First loop, attempt 2: matched pump and detectors armed for the whole window
----------------------------------------------------------------------------

The pump's two sources are now w=1.5, l=4 on VBP and on VBN, one and a half units of the
bias reference each, and the detectors of T_ON and of the pump ramp are armed by W for the
whole window, as the two delays d already were. In a development run at tt_27 with the
controls free, up and down steps were 9 and 12 mV (about 90 and 110 ns).

The simulator's step then turned out to matter more than the circuit. With both controls
held (VTOP 0.95 V, VBOT 0.75 V) for five periods at tt_27, in development decks that were
not committed:

============================  ================================  ==========================
step limit and method         MN1 delay from the falling edge   periods without one pulse
============================  ================================  ==========================
100 ns, gear                  8.4, 2.0, 8.4, 2.1 us             1 of 4
100 ns, trapezoidal           8.48 to 8.56 us                   1 of 4 (an extra MP1 pulse)
100 ns, gear, reltol 1e-4     8.5 to 8.6 us                     1 of 4
30 ns, gear                   8.57 to 8.63 us                   0 of 4
20 ns, gear                   8.48 to 8.62 us                   0 of 4
============================  ================================  ==========================

In the run at 100 ns, the MN1 loop's E latch was set within one 8 ns step in which the MP1
window closed elsewhere in the cell, with TRIP and CLR both low before and after. At ff_85
with the controls held at 0.5 V, the run at 20 ns lost the MN1 window of the third period:
in one 3.3 ns step across the edge of E, the D latch went from its cleared state to 0.70 and
0.63 V, its metastable point, and then fell the wrong way and closed the window. At 5 ns the
same period held its window and its pulse. In the opened loop of ``benches/dll_open.sp`` at
VC 0.9 V the second delay d ended in the same 20 ns step as T_ON, and ran its full 3.5 us at
5 ns. A latch that leaves its state with no input that can set it is taken here as a fault of
the simulation, so the bench takes a step limit (``maxstep``, 5 ns by default). On the bench at 5 ns a period takes about 25 s on one core, three to
four times as long as at 100 ns.

The first loop on the dll bench at the six corners
--------------------------------------------------

``signoff sim signoff/pulsedrv.toml dll --schematic --at maxstep=5n`` ran the bench with the
cell of this attempt, and ``hosprim dll check`` gave:

=======  ================  ===============  =========  =========  ==========  =====================
corner   lock search       centre_err (%T)  missing    loop (fC)  comp (fC)   bias (fC)
=======  ================  ===============  =========  =========  ==========  =====================
tt_27    no zero           -                -          -          -           -
tt_85    zero found        46.59            13 of 80   1072       217         47
ss_27    no zero           -                -          -          -           -
ss_85    zero found        15.91            57 of 80   1004       198         41
ff_27    no zero           -                -          -          -           -
ff_85    no zero           -                -          -          -           -
=======  ================  ===============  =========  =========  ==========  =====================

"Missing" counts the OSC_DRV peaks of the record without a pulse within a quarter period.
The loop draws four times its 243 fC, and the comparator cell 198 to 217 fC against 167 fC.
The figures of the two records are not those of a locked loop: their reference errors (-11.0
and -62.1 mV) and LP's time constants from the search (0.06 and 0.10 ms) come from searches
whose runs disagreed with each other.

The search runs themselves show why the loop does not lock:

- The pulse's error is not a steady function of its control. At tt_27 the MP1 error went
  from -0.71 to +1.88 us between VTOP 1.084 and 1.114 V, some 86 us per volt against 13.5
  between 0.5 and 0.9 V. Above about 1 V the tail of the controlled delay's pfet pair leaves
  saturation. The MN1 error read -1.14 us at VBOT 0.5 V and +2.51 us at 0.9 V, yet -3.76 us
  at 0.625 V when VTOP and LP had moved, so one loop's pulse moves the other's.
- At ss_27 and ss_85 the MN1 pulse lay 8 to 10 us late at every VBOT from 0.5 to 0.9 V. The
  comparator's falling delay (9.4 to 16.3 us in the chain bench) leaves less time than the
  delay's range starts at.
- Far from lock, a window whose samples fall near an OSC_IN crossing kicks OSC_IN there,
  through S1, S2 and the reference's track switches, and moves the next CLK edge.
- The results depend on the simulator's step: the same first search run at tt_27 read an
  MP1 error of -4.45 us at 20 ns, -7.86 us at 5 ns and -10.37 us at 2 ns.

Why the first loop was replaced
-------------------------------

A loop that locks on this bench needs a delay that stays linear over its range, from about
1 us up to T/2 at every corner; a search that cannot be thrown by a window far from its
extreme; and fewer latches. Each loop holds some 84 gates, against the twenty or so of the
power budget, so a smaller loop would also bring its charge toward 121 fC per pulse and its
simulation below the 25 s a period that 580 transistors take at a 5 ns step.

Second loop, attempt 1: timed from the rising edge
--------------------------------------------------

The second loop's cell (``cells/dll.spice``) follows the revised plan: MP1's controlled delay
starts at the rising CLK edge, MN1's at the MP1 loop's E0, each control is clamped at VM and
set to VDD/4 by PD, and each loop has the side check. It keeps a window, a decision latch and
a pump for each pulse, so two windows never share a circuit. The pulse timing loop page
describes it.

Most of the work on this attempt went into the simulation rather than the circuit, because a
loop whose figures depend on the simulator's step is not yet a design. Development decks that
were not committed showed each of these at tt_27, ss_27, ff_27 or tt_85, and each changed the
cell or the benches:

- A detector with a positive-feedback snap tripped with its ramp at 0.36 V instead of 0.48 V
  when the step limit was 1 us, because the snapped state is a solution of the long step
  too. The detectors now have three stages with no feedback, and their trip moved by 7, 10,
  15 and 36 ns at step limits of 20, 50, 100 and 200 ns against 5 ns.
- A stage reset taken from QB pulled the set input down before Q had risen, and the latch
  let go again (the pulse split in two). One taken from Q alone let go while CLR followed the
  trip within a step, with Z1 still at 1.1 V, and the detector set again when CLR released
  it. The stages are now held at rest while Q or CLR is high.
- The pump's end cleared itself through RUN, READY, TRIP and the fall of W before DONE was
  set, and a step that spanned the chain left RUN set with no window. DONE now clears the
  window's detectors.
- At ss_27 the controlled delay's tail, started with the ramp, left the pair's output
  floating until its mirror conducted, and the detector took that for a trip in every other
  period. The tail now stays on.
- At ss_27 the window lasted 16 us (two delays d of 5.5 us and a pump of 4.5 us), so the MN1
  loop, whose lock lies T/2 after E0, could never start in the next period. d is now about
  2.5 us at tt_27 and the pump ramp five times faster, with pump sources of three units.
- The nodes between series devices reached -3.4 V in a step in which another block switched,
  and full-rail latches of one loop then changed state with no input. ``rshunt`` of 100 TOhm
  on every node stopped that at a 20 ns step limit in the opened loop at tt_27; at 1 TOhm the
  shunts on the bias reference's resistor string moved VBP by 30 mV.
- With the shunts, held runs of the closed bench still set a latch of one loop in the step
  in which the other loop's window closed: at ff_27 with a 20 ns step limit, and at tt_85
  with 50 ns but not with 20 ns. Neither did so with 5 ns. The benches therefore keep a
  step limit of 5 ns, and the comparison of the default step with 5 ns (``make dll-step``)
  now compares 20 ns with the default.

Closed on the bench (development decks at cx 3, not committed), a three-run search of the
same cell placed both pulses within 0.03 to 0.4 us of their extremes at all six corners,
but its LP zero failed its check at four corners, and at ff_27 the MP1 lock lay at 0.87 V,
against the control's clamp. Those runs were not kept, so the figures of the second attempt
below replace them.

Second loop, attempt 2: a larger MP1 ramp capacitor and a fourth search run
---------------------------------------------------------------------------

MP1's ramp capacitor went from cx 3 to 3.5, which moves its lock down the control's range by
about a seventh, and the lock search got a fourth run: run 3 repeats run 2's controls with LP
started 10 mV higher, so that LP's drift slope is read at one pair of controls instead of
across two. The six corners ran with an 8-cycle record (development length; the bench's
record is 40 cycles):
``signoff sim signoff/pulsedrv.toml dll --schematic --corner tt_27,tt_85,ss_27,ss_85,ff_27,ff_85
--at record=8 -j 6 --out build/dll_check8`` (``make dll-check DLL_RECORD=8`` runs the same).

The lock search, with both controls held and the drive switches open (each run four cycles;
errors of run 2 are each pulse's centre less its OSC_IN extreme, mean of cycles 2 and 3; LP's
drift is its change a cycle over cycles 1 to 4):

.. list-table::
   :header-rows: 1

   * - corner
     - search
     - vtop_lock / vbot_lock (V)
     - lp_lock (V), tau (ms)
     - run 2 errors, MP1 / MN1 (us)
     - LP drift, runs 2 / 3 (mV a cycle)
   * - tt_27
     - converged
     - 0.357 / 0.401
     - 0.951, 2.12
     - +0.03 / +0.02
     - +0.73 / +0.59
   * - tt_85
     - LP's drift rises with LP
     - none
     - none
     - -0.19 / -0.20
     - +0.85 / +0.93
   * - ss_27
     - LP's drift rises with LP
     - none
     - none
     - -0.13 / -0.23
     - -0.35 / +0.73
   * - ss_85
     - LP's drift rises with LP
     - none
     - none
     - -0.05 / -0.08
     - -0.35 / -0.21
   * - ff_27
     - converged
     - 0.666 / 0.583
     - 0.921, 0.46
     - +0.97 / +1.12
     - +1.41 / +0.75
   * - ff_85
     - converged
     - 0.513 / 0.433
     - 0.884, 0.64
     - +0.10 / +0.19
     - -0.75 / -1.22

The controls' search works: by run 2 both pulses lay within 0.25 us of their extremes at five
corners and within 1.12 us at ff_27, whose secant from run 1 overshot. The LP search does
not. LP's drift should fall by about 0.18 mV a cycle for 10 mV more LP (10 mV over the 55
cycles of a 1.7 ms time constant), but at tt_85 and ss_27 it rose, and where it fell it gave
time constants of 0.46 to 2.12 ms against the chain bench's 1.63 to 1.72 ms. The cause is the
held controls: LP is the comparator's reference, so 10 mV more LP moves the rising crossing,
the CLK edge and with it the held MP1 pulse by about 0.12 us (10 mV over the crossing's slope
of 81 mV/us; the MP1 error moved by 0.005 to 0.23 us between runs 2 and 3 at five corners),
and the reference's samples, taken at the start of each pulse, move with it. A drift read with the pulses held where they are is
therefore not LP's own, and a search of LP must let the loop follow, or read LP from a longer
run. At tt_85 the MP1 delay itself read 11.47 us in run 2 and 10.68 us in run 3 at the same
held control, which a delay that depends on its control alone would not do; that run was not
looked into further.

The 8-cycle records (``hosprim dll check build/dll_check8 --corners
tt_27_record_8.0,...``), from the search's zeros at the three corners where it converged:

.. list-table::
   :header-rows: 1

   * - corner
     - centre_err (% T)
     - MP1 / MN1 mean (% T)
     - ref_err (mV)
     - lock_cycles
     - loop / comparator cell (fC)
     - s a period
     - verdict
   * - tt_27
     - 1.97
     - -1.37 / -0.82
     - +52.0
     - 1
     - 1568 / 217
     - 214
     - within 3%
   * - ff_27
     - 4.39
     - -1.79 / -1.68
     - +47.7
     - 11 (no lock)
     - 1300 / 232
     - 196
     - misses: 3 peaks without a pulse
   * - ff_85
     - 3.15
     - -2.12 / -0.58
     - +19.3
     - 7
     - 1587 / 245
     - 191
     - misses: one extra pulse

CLK fell in every period of all three records. At tt_27 both pulses stay within 3% of T
from the first cycle, but early: 0.42 us for MP1 and 0.25 us for MN1, against 0.108 us early
by hand. VBOT's mean (0.404 V) lies 3.4 mV from the zero of its decision found by the search,
within one step of 8.1 mV, but VTOP's (0.335 V) lies 31 mV below its zero (0.366 V), so the
MP1 loop does not settle where its opened decision says. The reference error of 19 to 52 mV
is some forty times the chain bench's, with the reference's samples taken from the loop;
it was not looked into further. A record of 8 cycles is a development figure: the bench's
record is 40 cycles, which at these speeds takes 3.5 hours a corner on one core.

Other findings of this attempt, from the opened bench and development decks that were not
committed:

- In the opened sweep (``make dll-open``) MN1's E0 was missing in the measured period at
  vc 0.4, 0.75 and 0.85 V at tt_27 and 0.4 to 0.75 V at ss_27. In the one run examined (tt_27,
  vc 0.4 V, a waveform of five periods), the MN1 loop's run started at the MP1 loop's E0 and
  its pump-end detector set 0.35 us after the MP1 loop's DONE, with no MN1 window open, so
  that run ended without an E0. That breaks the rule that a stored state changes only
  through an input that sets or clears it; the other runs were not examined.
- In the same waveform TOP carried a pulse of about 10 ns at the MP1 loop's DONE in one
  period. P is NOR(QAB, QT), and both are cleared by DONE through CLRW. A deck with DONE as a
  third input of that NOR still showed such a pulse on BOT in another period, so that change
  was not taken into the cell.
- MN1's nfet decision latch did not resolve with both samples near 0.55 V (tt_27, vc 0.6 V,
  S1 0.558 V and S2 0.539 V): 2 ns before its clock fell both outputs were still at rest, so
  that pulse's pump takes no step. A window far from the OSC_IN top therefore leaves VBOT
  where it is; ``tests/test_dll.py`` keeps this as a listed miss.
- At ss_27 MP1's controlled delay passes a whole period above 0.5 V (21.2 us at 0.5 V from
  a CLK edge 10 us after the crossing), and at 0.85 V its E0 came 3.1 us after the next edge.
- At a 20 ns step limit the tt_27 search's first run had no BOT pulse after the MN1 loop's
  E0 (``make dll-step``), so the comparison of step limits has no figures.
- The bench takes 191 to 214 s a simulated period on one core at the 5 ns step, against
  0.5 s; the opened bench takes about 3 minutes a period. The 55 to 60 s a period estimated
  while this attempt was built was not borne out by these runs.

The loop misses 3% of T at ff_27 and ff_85, and its bench cannot find a start at three
corners. What the next attempt needs: detectors and latches that no other block's event can
set, which a shared window, sampler and pump (as the architecture allows) would also make
cheaper; a decision latch that resolves over the whole range of its samples; a lock search
of LP that does not hold the pulses; and a design that runs at a step the simulator picks, at
well under a second a period.
