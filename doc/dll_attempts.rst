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
