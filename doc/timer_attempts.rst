Timer attempts
==============

The pulse centre budget gives the chain 0.38 us of spread over the six corners, the
timer's mismatch 0.15 us at 3 sigma and the auto-zero's injection 0.05 us. No attempt below
holds the first, and the row ``pulse_centre`` stays open with the chain's miss. Each
attempt was run with ``signoff sim signoff/pulsedrv.toml chain --schematic`` on the working
copy of that attempt, which was not committed; only the last one is in ``cells/``.
The centre errors are the largest over the five cycles of each record, in percent of T,
top pulse then bottom pulse.

Before these, the stage was brought up at tt_27 on an ideal CLK alone. The choices made
then are part of every attempt: P held at VDD so that its junction stays reversed, the
detector never parked at a rail (through its two-unit limiter it needed over 15 us to
settle from VSS), HOLD opened before JOIN closes, and a non-overlapping pair of phases so
that the source is never joined to B and Z at once.

Attempt 1
---------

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
---------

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
---------

Attempt 2 with 0.8 pF plates on the bias lines. Run at tt_27 only: shooting converged in
eight runs, the timer tripped 14.08 and 13.02 us after its edges and the centre errors were
-2.26 and -2.70, inside 3% at this corner.

Attempt 4, kept
---------------

B is cleared through two fast gates from the trip until the end of its compare phase, so it
charges over the whole of its own phase, and C2 is 2.25 and 2.15 um for the ratio of the
new charge time. The check for a short half period (SHORT) was added to it. The figures are
in ``doc/timer.rst``: ``centre_err_pct`` is 4.09 to 13.46 over the corners. C2 was set on
the ideal-CLK bench, where the pulses land later than in the chain at tt_27, so this
attempt is not centred at tt_27 either.

Where the spread comes from
---------------------------

Over the corners the comparator's delay spreads by 2.52 us on its rising edge and 3.92 us
on its falling edge (``doc/comparator.rst``), and the detector takes 4.0 to 7.5 us. Either
alone exceeds the 0.38 us for the chain. The detector is slow because D moves at only
about 30 mV/us at the trip while the inverter runs on 1.7 nA. A faster detector needs more
current or a steeper Z, and a steeper Z needs a larger V1 or smaller plates. The DLL of
finding 1, which measures the chain's delay and takes it out, is the design change that
follows. It also brings each stage back to timing from its own edge with k a little above
2, which gives the trip half a period of margin.
