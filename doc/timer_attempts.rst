Timer attempts
==============

The first pulse-timing design, a quarter-period timer ``qtimer`` that fired two
``oneshot`` cells, was replaced by the peak-locked delay loop. Its open-loop chain missed the
pulse-centre row at every corner, with ``centre_err_pct`` of 4.09 to 13.46% of T against 3%.
The comparator's delay alone spread by 2.5 to 3.9 us over the corners, against 0.38 us for
the whole chain, so no open-loop timer after the comparator could meet the row. The comparator
cell, the timer and the one-shots drew 60.6 nA at tt_27 and 67.4 nA at ss_85 (the bias
reference included), and up to 106 nA at ff_85, while the power row allows 50 nW, or 28 nA
from 1.8 V, for the whole driver. The four attempts recorded below did not change either
result. The cells and benches of this design were removed after commit 083462a, and you
can check out that commit to run them again.

How the timer worked
--------------------

``qtimer`` had one timing stage for each pulse. While a CLK half period lasted, the stage's
current source charged a MIM plate C1 on node B. At the edge that ended the half period the
same source was steered to node Z, which ramped from VSS on a second plate C2, and an
auto-zeroed current-starved inverter (the detector) tripped when Z reached the voltage held
on C1. The trip therefore came (C2/C1) times the charge time after the edge, whatever the
current. The drawn ratio k = C1/C2 was 1.50 for the top stage and 1.63 for the bottom one.

The comparator took 6.7 to 11.1 us from a crossing to its CLK edge, which left little or
nothing of T/4 (7.6 us), so each stage timed from the edge of the crossing before its own. The trip was due 3T/4 less
the comparator's delay after that edge, and a trip that had not come by the end of the
stage's compare phase was dropped. Each trip started a pulse of about 200 ns in a
``oneshot``, a delay of two starved inverters on small MIM plates followed by a NOR. A third
block, SHORT, flagged any CLK half period shorter than about 10 us for the start-up logic,
from two ramps on MIM plates (one for each CLK level) and a latch. Every gate on a slow edge
was current limited from the bias reference.

Measured figures
----------------

The chain bench drove ``zc_comp`` with the 0.39 V peak sine, started the low-pass node at
its periodic steady value found by shooting, and fed CLK to ``qtimer`` and its trips to the
two one-shots, each loaded by 10 fF. The table comes from ``signoff sim
signoff/pulsedrv.toml chain --schematic`` at commit 3dcecba, whose cells and benches are
unchanged up to 083462a. The comparator's delay runs from the crossing to CLK, the timer's
from the CLK edge to the trip. The centre error is the largest over five cycles, in percent
of T, positive late. The currents are averages from VDD over one cycle, and the total
includes the bias reference (1.37 to 1.85 nA) and the comparator cell (8.36 to 10.89 nA).

======  =============  =============  ================  =======  =========  =======
corner  comparator     timer          centre            timer    one-shots  total
        up/down (us)   top/bot (us)   top / bot (%T)    (nA)     (nA)       (nA)
======  =============  =============  ================  =======  =========  =======
tt_27   7.81 / 8.56    12.70 / 13.50  -8.01 / -5.93     30.2     19.6       60.6
tt_85   7.63 / 9.17    12.18 / 12.10  -6.85 / -2.19     36.6     35.5       83.7
ss_27   9.12 / 10.67   12.59 / 12.93  -2.68 / +4.09     25.1     19.6       54.5
ss_85   9.22 / 11.06   13.84 / 13.89  +3.28 / +8.86     31.4     25.5       67.4
ff_27   6.77 / 7.14    12.76 / 13.08  -9.43 / -7.50     32.9     26.2       70.9
ff_85   6.70 / 7.78    11.10 / 10.86  -13.46 / -10.81   40.6     52.7       106.0
======  =============  =============  ================  =======  =========  =======

Over every pulse of the six records the top pulse's centre spread over 5.08 us and the
bottom one's over 5.97 us. The one-shots' pulses lasted 173 to 430 ns. ``hosprim chain
centre`` read the same worst error from the bench's waveform within 0.05 points at tt_27.
The budget of the first design was 1.5 nA for the two timing stages, 3.3 nA for the CLK
logic and 5 nA for every burst current, the one-shots included. The timer's current was
set by some forty starved gates, each of which spent about its own load charge in crowbar
on every microsecond edge, and by SHORT (about 8 nA at tt_27).

On an ideal CLK over 20 mismatch samples at each corner (``make timer-mc`` at commit
3dcecba), sigma(k)/k was 7.19 to 28.23% against the 1.3% that the budget needed, and the
3 sigma of the pulse centre was 2.58 to 4.84 us against 0.15 us. One to seven samples at
each corner had a stage that did not trip within its compare phase. Most of the spread was
the detector's delay, which followed the bias current. The bench's own k read 2.08 and 2.29
at tt_27 against 1.50 and 1.63 from the drawn plates, and 3.0 to 3.8 at 85 C. The cause
was not isolated, and the auto-zero's injection was not measured apart from the trip.

SHORT was run on ideal clocks at the nominal rate, at twice it (a half period of exactly
T/4) and at ten times it (``signoff sim signoff/pulsedrv.toml timer_modes --schematic`` at
commit 3dcecba). The table gives the share of the last four nominal periods for which SHORT
was high.

======  ========  ========  =========
corner  1x (%)    2x (%)    10x (%)
======  ========  ========  =========
tt_27   0.00      99.99     93.73
tt_85   0.00      99.91     99.26
ss_27   100.00    100.00    0.06
ss_85   0.00      99.96     99.50
ff_27   0.00      99.97     100.00
ff_85   0.00      99.87     99.01
======  ========  ========  =========

SHORT missed at ss_27, because its threshold (an nfet's gate voltage at a nanoampere on a
12 fF plate) spread over the corners by nearly the factor of two between T/4 and T/2. With
CLK stopped high from 4T to 7.25T, node B of the bottom stage rested at 1.30 to 1.44 V, the
first half period after the stop gave no bottom pulse except at ff_85, and the next pulses
came at their normal times. A CLK stopped low was not run.

Attempts
--------

The pulse centre budget gave the chain 0.38 us of spread over the six corners, the timer's
mismatch 0.15 us at 3 sigma and the auto-zero's injection 0.05 us. No attempt below held
the first. Each attempt was run with ``signoff sim signoff/pulsedrv.toml chain --schematic``
on the working copy of that attempt, which was not committed. Only the last one was
committed, and it is the design measured above. The centre errors are the largest over the
five cycles of each record, in percent of T, top pulse then bottom pulse.

Before these, the stage was brought up at tt_27 on an ideal CLK alone. The choices made
then are part of every attempt: P held at VDD so that its junction stays reversed, the
detector never parked at a rail (through its two-unit limiter it needed over 15 us to
settle from VSS), HOLD opened before JOIN closes, and a non-overlapping pair of phases so
that the source is never joined to B and Z at once.

Attempt 1
~~~~~~~~~

B was cleared from the trip until its charge phase began, by a starved NOR of the latch and
the phase. Every switch on B and Z was l=0.15, the bias lines had 0.3 pF plates in
``qtimer``, and C2 was 2.6 um square for the top stage and 2.25 um for the bottom one.

======  ===============  =========================
corner  timer (us)       centre top / bottom (%T)
======  ===============  =========================
tt_27   14.69 / 13.57    +0.79 / -1.62
tt_85   12.52 / 12.24    -5.87 / -2.84
ss_27   13.85 / dropped  +2.92 / every other pulse dropped
ss_85   13.17 / 13.21    +0.36 / +6.79
ff_27   15.26 / 13.27    -1.03 / -7.13
ff_85   10.53 / 10.39    -16.10 / -13.10
======  ===============  =========================

The clearing of B ended up to 3 us into the phase, because the NOR's edge is slow, so B
charged over a corner-dependent part of it. At ss_27 the bottom stage tripped after the end
of its compare phase on every other cycle and that pulse was dropped.

Attempt 2
~~~~~~~~~

Attempt 1 with the switches on B and Z at l=0.5, to cut their leakage at 85 C, and C2 of
3.0 and 2.6 um. On an ideal CLK (``benches/timer_mc.sp``, C2 of 2.6 and 2.25 um) the top
pulse's centre spread over the corners by 2.23 us, against 2.39 us for attempt 1 with C2 of
2.3 um on the same bench.

======  ===============  =========================
corner  timer (us)       centre top / bottom (%T)
======  ===============  =========================
tt_27   no figures       the low-pass node found no steady value in eight runs
tt_85   12.05 / 12.10    -6.93 / -2.99
ss_27   12.44 / 13.02    -3.84 / +5.40
ss_85   13.47 / 13.69    +1.35 / +8.06
ff_27   15.56 / 13.60    -3.16 / -5.58
ff_85   10.94 / 10.77    -14.56 / -11.71
======  ===============  =========================

At tt_27 the drift of the low-pass node per cycle did not fall below 10 uV within eight
runs; it wandered by 3e-5 V per cycle from run to run. The timer's limiter gates kicked the
shared bias lines, and through the comparator's tail the reference.

Attempt 3
~~~~~~~~~

Attempt 2 with 0.8 pF plates on the bias lines. Run at tt_27 only: shooting converged in
eight runs, the timer tripped 14.08 and 13.02 us after its edges and the centre errors were
-2.26 and -2.70, inside 3% at this corner.

Attempt 4, kept
~~~~~~~~~~~~~~~

B was cleared through two fast gates from the trip until the end of its compare phase, so
it charged over the whole of its own phase, and C2 was 2.25 and 2.15 um for the ratio of
the new charge time. The check for a short half period (SHORT) was added to it. Its figures
are those under "Measured figures", with ``centre_err_pct`` of 4.09 to 13.46 over the
corners. C2 was set on the ideal-CLK bench, where the pulses land later than in the chain at
tt_27, so this attempt was not centred at tt_27 either.

Where the spread came from
--------------------------

Over the corners the comparator's delay spread by 2.52 us on its rising edge and 3.92 us on
its falling edge (``doc/comparator.rst``), and the detector took 4.0 to 7.5 us. Either
alone exceeded the 0.38 us for the chain. The detector was slow because D moved at only
about 30 mV/us at the trip while the inverter ran on 1.7 nA. A faster detector would have
needed more current or a steeper Z, and a steeper Z a larger V1 or smaller plates.
