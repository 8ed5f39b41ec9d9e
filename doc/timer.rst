Quarter-period timer and one-shots
==================================

The timer ``qtimer`` takes CLK from the comparator and trips once per half period, a set
fraction of the half period after a CLK edge, so that each trip follows an OSC_IN crossing
by close to the time of the next OSC_DRV peak. Each trip starts a pulse of about 200 ns in a
``oneshot``. The output for the OSC_DRV top peak will drive MP1 and the one for the bottom
peak MN1. Both cells are schematics written directly in SPICE in ``cells/``. The chain from
OSC_IN to the pulses works at every corner, but its pulse centres miss the 3% of T of the
specification, and the timer and one-shots draw several times their power budget. Every
miss stands in ``signoff/pending`` and the attempts are in ``doc/timer_attempts.rst``.

Ports
-----

===========  =========  ===============================================================
port         direction  function
===========  =========  ===============================================================
CLK          input      comparator output, high while OSC_IN is above its reference
TOPTRIP      output     ``qtimer``: rises at the trip for the top peak, falls at the end
                        of CLK high
BOTTRIP      output     ``qtimer``: rises at the trip for the bottom peak, falls at the
                        end of CLK low
SHORT        output     ``qtimer``: high through a half period that follows one shorter
                        than about 10 us, for the start-up logic
IN           input      ``oneshot``: a rising edge starts the pulse
OUT          output     ``oneshot``: the pulse, 173 to 430 ns over the corners, into 10 fF
VBP, VBN     input      gate lines from ``bias``
VDD, VSS     supply     1.8 V and ground
===========  =========  ===============================================================

Timing stage
------------

Each stage has one current source, a pfet unit on VBP, and two MIM plates. While its
charge phase lasts (CHG, a CLK half period), the source charges C1 on node B from VSS while
C1's other plate P is held at VDD, so C1 ends the phase holding V1 = I t / C1. At the edge
that ends CHG the source is steered to node Z, which starts from VSS. The detector, a
current-starved inverter with an nfet input on a two-unit pfet limiter, is auto-zeroed
through a switch with a half-size dummy while P is still held. Three gate delays after the
edge P is freed and B is joined to Z, so that P = VDD + Z - V1 and the detector input D,
coupled from P through a 20 fF plate, returns to its threshold when Z reaches V1. That is
(C2/C1) t after the edge, whatever I is, because the same source charges both plates over
the same range. P is held at VDD rather than VSS so that it swings below VDD while freed,
which keeps the junction of its switch reversed.

The trip sets a latch (TOPTRIP or BOTTRIP), which resets B and Z, returns P to VDD and
starts the next auto-zero at once. The detector then sits at its threshold until three gate
delays into the next compare phase. It is never parked at a rail, because through its own
two-unit limiter it needs microseconds to settle. The latch is cleared when the compare
phase ends. A trip that has not come by then is dropped. Neither the latch nor the reset of
B reaches into the charge phase, so a late trip costs that one pulse and nothing after it.

The two phases come from CLK through a non-overlapping pair of NOR gates, both low for one
gate delay at each edge, so that the source is never joined to B and Z at once. The delay
taps are three starved inverters for each phase. The bias lines have 0.8 pF MIM plates to
their rails inside ``qtimer``, because some forty limiter gates kick them on every edge.
With 0.3 pF the kicks reached the comparator's tail, and the chain bench's search for the
low-pass node's steady value no longer converged at tt_27.

The ratio is set by MIM plates and one current source, rather than by ``hosprim mirror``
units, for the following reasons:

* A mirror's k spans a pfet source and an nfet sink, so two matched pairs set it. At the
  1.3% of sigma(k)/k that the budget needs, each device is about 300 um2 of gate in the
  design's estimate. A 30-sample run at tt_27 on a scratch deck (not kept) gave 0.91% for
  the two pairs at 600 um2 per device (w=20, two l=15 in series), or 2400 um2 per stage.
  Those drains, several fF each, would have to be switched every half period.
* The kit's MIM model has a local mismatch of 2.8% um / sqrt(area). The plates drawn here
  (C1 2.8 um square, C2 2.25 and 2.15 um square) give 1.0% and 1.2% each, and the two
  plates of a stage and the 3 um coupling plate take about 22 um2. The one source cancels,
  and no large drain is switched.

The plates drawn are smaller than 1.3% needs. Doubling their area is the next step once
the detector's delay, which dominates the error today, is brought down.

Timing from the other edge
--------------------------

The plan's k is a little above 2, so that a stage tripping T/(2k) after its own crossing's
edge lands on the peak a quarter period after that crossing. That needs the chain before
the timer to take under T/4. The comparator takes 6.7 to 11.1 us from crossing to CLK
(7.6 us is T/4), so a stage timed from its own edge would have to trip before that edge.
Each stage therefore times from the edge of the crossing before. The top peak comes a
quarter period after a falling OSC_IN crossing, which is 3T/4 after the rising crossing
before it. Stage R charges while CLK is low and trips after CLK rises, and stage F does the
same with the phases swapped for the bottom peak. The trip is due 3T/4 - d after the edge,
where d is the comparator's delay for that edge, and C2 of each stage was set so that the
pulse centre lands there at tt_27 on an ideal CLK (``benches/timer_mc.sp``): k = C1/C2 is
1.50 for the top stage and 1.63 for the bottom one on the drawn plates.

This leaves the trip less than a microsecond or two before the end of the stage's compare
phase. With half a microsecond from trip to pulse centre, the margin is d_up - 7.1 us for
the bottom stage and d_down - 7.1 us for the top one, where d_up and d_down are the
comparator's delays. A stage that trips late drops its pulse, as the bottom stage did on
every other cycle at ss_27 in the first attempt. The k of the plan comes back, with each
stage timed from its own edge, once the chain takes under 1.5 us.

One-shot
--------

``oneshot`` sharpens its input through two starved inverters (limiters of about 25 and
45 nA), delays it through two more on MIM plates of 0.8 um square, and gives IN and not
IN-delayed through a static NOR and two plain inverters into 10 fF. The plain gates see
edges of a few tens of nanoseconds. Its bias lines have their own 77 fF plates.

Hand check
----------

At tt_27 on an ideal CLK (``signoff sim signoff/pulsedrv.toml timer_mc --corner tt_27
--schematic``), the top stage trips 13.03 us after CLK rises and its detector takes
4.79 us of that. From the drawn plates, C1 = 17.8 fF and C2 = 11.8 fF with the kit's
2 fF/um2 and 0.19 fF/um, so (T/2)/k plus the detector's delay gives 10.08 + 4.79 =
14.87 us, 14% above the simulation. The bottom stage gives 13.76 us against 12.35 us.
``tests/test_timer.py`` holds the two within 20% for both stages. The bench's own k, the charge time of B over the time Z takes to reach the
comparison point, reads 2.08 for the top stage against 1.50 drawn. Z reaches V1 about 30%
sooner than the plates predict. The cause has not been isolated; charge given to P when it
is freed is suspected, and at 85 C junction and channel leakage, which lifts the measured k
to 3.0 to 3.8.

Chain
-----

``benches/chain.sp`` drives ``zc_comp`` with the 0.39 V peak sine, starts the low-pass
node at its periodic steady value found by shooting, and feeds CLK to ``qtimer`` and its
trips to two ``oneshot`` cells, each loaded by 10 fF. The ideal top peak is at (n+3/4)T,
a quarter period after the falling crossing at (n+1/2)T, and the ideal bottom peak at
(n+1/4)T. The figures below are from ``signoff sim signoff/pulsedrv.toml chain
--schematic`` on the cells of this page. Delays are from the crossing to CLK, from the CLK
edge to the trip, and from the trip to the pulse centre.

======  =============  =============  ==============  ==============  ==========  ==========
corner  comparator     timer          one-shot        T_ON (ns)       centre      centre
        up/down (us)   top/bot (us)   top/bot (us)    top/bot         top (%T)    bot (%T)
======  =============  =============  ==============  ==============  ==========  ==========
tt_27   7.81 / 8.56    12.70 / 13.50  0.52 / 0.52     238 / 260       -8.01       -5.93
tt_85   7.63 / 9.17    12.18 / 12.10  0.91 / 0.89     260 / 310       -6.85       -2.19
ss_27   9.12 / 10.67   12.59 / 12.93  0.32 / 0.25     430 / 305       -2.68       +4.09
ss_85   9.22 / 11.06   13.84 / 13.89  0.66 / 0.45     373 / 380       +3.28       +8.86
ff_27   6.77 / 7.14    12.76 / 13.08  0.59 / 0.59     260 / 173       -9.43       -7.50
ff_85   6.70 / 7.78    11.10 / 10.86  0.92 / 0.90     252 / 278       -13.46      -10.81
======  =============  =============  ==============  ==============  ==========  ==========

At ss_27 the bench's measure of the top pulse took a rising edge 1.9 us before the trip
(``ton_top_ns`` reads 2366); the figures in the table for it are read from the same run's
waveform, where the pulse rises 0.10 us after the trip and lasts 430 ns. The cause in the
measure has not been found.

The centre columns give the error of largest magnitude over the five cycles of the record
(positive is late). ``centre_err_pct`` is 8.01, 6.85, 4.09, 8.86, 9.43 and 13.46 at the six
corners, against 3. Taken over every pulse of the six records, the top pulse's centre
spreads over 5.08 us and the bottom one's over 5.97 us, against 0.38 us for the whole
chain in the Budgets table. Most of it is the comparator's delay, which spreads over 2.52 and
3.92 us, and the detector's, 4.0 to 7.5 us on an ideal CLK. The same run gives the low-pass
reference an error of 3.9 to 64.6 mV, because it is still sampled at the CLK edges.

The centre errors were measured a second time from the bench's waveform by ``hosprim chain
centre``, which finds each crossing instead of assuming the sine. At tt_27 it gives the
same worst error within 0.05 points, which a test checks. On the model's ideal-switch
deck, pulses placed 5% of T late and early read +5.11% and -4.84%, and pulses on the
peaks read +0.04%. Taking the top peak after a rising crossing instead reads +50%, so a
swapped sense fails ``tests/test_centre.py``.

Monte Carlo
-----------

``make timer-mc`` runs ``benches/timer_mc.sp`` (the timer and both one-shots on an ideal
CLK) over 20 mismatch samples at each corner, and ``hosprim chain timer build/timer_mc``
gives the table below. k is the bench's own ratio, B's charge time over the time Z takes to
reach the comparison point. The centre is the pulse centre's delay from its CLK edge.

======  ========  ==================  ====================  ===========  ================
corner  measured  sigma(k)/k (%)      centre 3 sigma (us)   3 sigma      centre mean (us)
                  top / bottom        top / bottom          (% of T)     top / bottom
======  ========  ==================  ====================  ===========  ================
tt_27   19 of 20  14.54 / 16.56       2.793 / 2.582         9.20         13.66 / 13.80
tt_85   18 of 20  12.13 / 10.13       4.777 / 4.467         15.74        13.40 / 13.79
ss_27   19 of 20  11.46 / 11.78       3.811 / 3.892         12.82        13.88 / 13.96
ss_85   13 of 20  9.30 / 7.19         4.156 / 3.148         13.69        13.97 / 14.29
ff_27   19 of 20  28.23 / 23.54       4.795 / 3.869         15.80        12.68 / 12.61
ff_85   19 of 20  13.27 / 11.36       4.837 / 4.358         15.94        12.44 / 12.86
======  ========  ==================  ====================  ===========  ================

Every corner misses both the 1.3% for sigma(k)/k and the 0.15 us for the timer's mismatch
at 3 sigma. The samples without figures had a stage that did not trip within its compare
phase. Sample 11 is among them at every corner. The spread is not the plates' own mismatch,
about 1.4% for a stage by the kit's model. At tt_27 the detector's delay alone has a sigma
of 1.26 us over the samples and the top pulse's centre 0.93 us, so most of the spread is
the detector's. Its delay follows the bias current, which the reference's small devices
spread by about 20% from sample to sample (sigma of a pfet unit's current in a 30-sample
scratch run at tt_27, not kept), and the offsets that the switches leave on P and D,
which count against a slope that also follows that current. The auto-zero's injection
was not measured apart from these.

Power
-----

Average currents from VDD over one cycle at 1.8 V, from the same runs, against the Budgets
table of the design:

======  ===========  ===========  ===========  ============
corner  reference    comparator   timer        one-shots
        (nA)         (nA)         (nA)         (nA)
======  ===========  ===========  ===========  ============
tt_27   1.64         9.13         30.2         19.6
tt_85   1.57         9.99         36.6         35.5
ss_27   1.44         8.36         25.1         19.6
ss_85   1.37         9.08         31.4         25.5
ff_27   1.85         9.99         32.9         26.2
ff_85   1.76         10.89        40.6         52.7
======  ===========  ===========  ===========  ============

The budget is 2 nA for the reference, 4 nA for the comparator's first stage, 1.5 nA for
the two timing stages, 3.3 nA for the CLK logic and 5 nA for every burst current, the
one-shots included. The timer's figure holds its two sources (about 1.7 nA), its two
detectors, some forty starved gates and the short half-period check (about 8 nA at
tt_27). The crowbar charge of a starved gate on a microsecond edge is about its own load
charge, so the gate count sets the figure. The one-shots spend most of theirs sharpening
the latch's microsecond edge.

Mode changes
------------

A stage whose charge phase does not end, because CLK has stopped, charges B until its
source reaches its compliance, and its compare phase then cannot trip in time. The first
half period after CLK resumes gives no pulse from that stage, and the next ones are normal,
because B is cleared after every trip and Z before every compare phase. SHORT comes from two
ramps, one for each CLK level, each a one-unit source on a 2.3 um MIM plate reset by the
other level. A latch keeps whether the ramp crossed the threshold of a starved inverter
before the level ended. The check runs from its own buffer of CLK, because the timer's
phases cannot follow a CLK ten times its rate and a second load on CLK slows the
comparator's output. It adds about 8 nA to the timer at tt_27.

``benches/timer_modes.sp`` runs the timer on ideal clocks at the nominal rate, at twice it
(a half period of exactly T/4) and at ten times it, and prints the share of the last four
nominal periods for which SHORT is high. It then stops CLK high from 4T to 7.25T, prints
the highest voltage of the bottom stage's B during the stop, and gives the time from each
of the next three falling edges to the bottom trip (-1 where none came). From ``signoff sim
signoff/pulsedrv.toml timer_modes --schematic``:

======  ========  ========  =========  ===========  ======================
corner  SHORT 1x  SHORT 2x  SHORT 10x  B in stop    trips after the stop
        (%)       (%)       (%)        (V)          (us)
======  ========  ========  =========  ===========  ======================
tt_27   0.00      99.99     93.73      1.340        -1, 11.25, 11.88
tt_85   0.00      99.91     99.26      1.410        -1, 12.10, 12.06
ss_27   100.00    100.00    0.06       1.305        -1, 12.05, 12.29
ss_85   0.00      99.96     99.50      1.378        -1, 13.30, 13.31
ff_27   0.00      99.97     100.00     1.373        -1, 10.17, 11.76
ff_85   0.00      99.87     99.01      1.437        11.00, 11.00, 11.01
======  ========  ========  =========  ===========  ======================

Through the stop B rests at 1.30 to 1.44 V. The first half period after it gives no bottom
pulse (at ff_85 it gives one at its normal time), and the next ones come at their normal
times. SHORT stays low at the nominal rate and is high through nearly all of the doubled and
tenfold CLK at five corners. At ss_27 it is high at the nominal rate and low at the tenfold
one, so it misses there. Its threshold is an nfet's gate voltage at a nanoampere on a plate
of 12 fF, which spreads over the corners by nearly the factor of two between T/4 and T/2.
A threshold set by a ratio of plates, as the timing stages have, is the next step.
