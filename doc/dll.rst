Pulse timing loop
=================

``dll`` places the two switch pulses at the OSC_IN extremes with a peak-locked delay loop
for each pulse. The MP1 pulse (``TOP``) is timed from the rising CLK edge and belongs to
the OSC_IN bottom, and the MN1 pulse (``BOT``) is timed from the falling edge and belongs to
the OSC_IN top. Each loop measures its own pulse against OSC_IN, so the comparator's delay,
offset and reference error lie inside the loop. The cell is a schematic in
``cells/dll.spice``. It runs opened on an ideal CLK, and the dll bench closes it on
``zc_comp`` and the resonator, where it misses the pulse centre. Every figure of the
specification that depends on it stands in ``signoff/pending``, and the attempts to close
it are recorded in ``doc/dll_attempts.rst``.

Ports
-----

==========  =========  ========================================================
port        direction  function
==========  =========  ========================================================
OSC_IN      input      resonator sense node, sampled by S1 and S2 of each loop
CLK         input      comparator output, high while OSC_IN is above LP
TOP, BOT    output     1.8 V pulses for MP1 and MN1, about 200 ns wide
TRA, TRB    output     sample input of ``zc_comp``: CSA tracks while TRA is high,
                       CSB while TRB is high
VTOP, VBOT  inout      the two controls, on about 0.4 pF each
PD          input      power-down, active high; closes the windows and resets the
                       controls
VBP, VBN    input      gate lines from ``bias``
VDD, VSS    supply     1.8 V and ground
==========  =========  ========================================================

One loop
--------

Each period of a loop runs these steps:

1. The CLK edge clears E, and the ramp X of the controlled delay starts from VSS on a
   VBP source of about 0.35 nA into 10 fF. A pfet pair compares X with the control VC.
   When X passes VC, TRIP sets E and opens the window W (the instant E0). If CLK has
   already turned over by then, a boost source charges X about eight times faster, so the
   delay ends within a microsecond of the next edge. This keeps the delay's range under a
   half period, so that no start can hold a pulse at the wrong extreme. It has not yet been
   run from both ends of the range.
2. S1 stops tracking OSC_IN at E0. The first delay d runs, the pulse lasts for T_ON, a
   second delay d matched to the first runs, and S2 stops tracking. The window is centred
   on the pulse for any d and T_ON as long as the two delays are equal. Both delays run on
   one always-on source, steered to the first ramp, to the second and to VSS in between, so
   they differ only by their capacitors and detector thresholds.
3. A StrongARM latch decides S1 against S2 two gates after S2 has opened. A pfet latch
   serves the MP1 loop, whose samples sit near the OSC_IN bottom, and an nfet latch the MN1
   loop. The decision runs a pump of about three units into VC for the 3 us of the pump
   ramp, up when the pulse is early and down when it is late. The pump's two sources are
   w=1.5, l=4 on VBP and on VBN, so a step moves VC by about 10 mV, or 0.1 us of delay, at
   tt_27. The end of the pump ramp closes the window.

``zc_comp`` takes its reference's samples from the loop. TRA falls at the start of the MP1
pulse and rises again when that window closes, and TRB does the same for the MN1 pulse, so
the track capacitors reconnect to OSC_IN only outside the windows.

Every gate that sees a slow edge is meant to be a detector: an nfet on the ramp against a
limiter of about 0.4 unit, whose output snaps the ramp up once it starts to fall and then
holds itself until the window closes. The ramp is cleared as soon as it has tripped. In an
earlier version, whose ramps stayed at VDD until the window closed, their sources left
saturation and kicked VBP, and development runs of the same opened loop showed VBP moving
by 13 mV peak to peak and the second d running up to 1.5 us longer than the first. The
cell holds VBP and VBN on 0.2 pF plates.

Opened loop
-----------

``benches/dll_open.sp`` drives the cell with the 0.39 V peak sine and an ideal CLK 10 us
after each rising crossing, with both controls held by sources. It prints the figures of
the MP1 loop in the fourth period. ``signoff sim signoff/pulsedrv.toml dll_open
--schematic --corner tt_27 --at vc=0.5,0.7,0.8,0.9`` at the commit that adds this page
gave:

=======  ==========  =======  =======  =========  ===========  ==========  ==========
VC (V)   delay (us)  d1 (us)  d2 (us)  T_ON (ns)  centre (us)  S1-S2 (mV)  loops (fC)
=======  ==========  =======  =======  =========  ===========  ==========  ==========
0.5      5.94        3.63     3.46     200        -3.09        +231        1014
0.7      7.79        3.63     3.54     189        -1.25        +74         1026
0.8      8.75        3.51     3.46     219        -0.40        +38         1146
0.9      9.66        3.63     3.47     200        +0.62        -63         983
=======  ==========  =======  =======  =========  ===========  ==========  ==========

The delay grows by 9.3 us per volt of VC. The decision changes sign between 0.8 and 0.9 V,
and by linear interpolation its zero lies at VC = 0.838 V with the pulse centre 0.02 us
early, so on a clean sine the window centres the pulse on the extreme. The decision's
slope there is 99 mV/us, against 2 A omega sin(omega (d + T_ON/2)) = 110 mV/us by hand for
A = 0.39 V and d + T_ON/2 = 3.65 us. The two delays differ by 50 to 170 ns from period to
period, more than their matching would give, which points to the simulator's step at the
detectors' snap rather than to the circuit.

With the matched pump and the detectors armed by W (attempt 2 on the attempts page), the
deck now steps at 5 ns at most, and ``--at vc=0.5,0.9`` gives a pulse centre of -3.09 and
+0.82 us, S1 - S2 of +271.6 and -88.8 mV, and 1089 and 1096 fC for both loops. At the old
20 ns step the second d at 0.9 V ended in the same step as T_ON.

Before the latch was clocked two gates after S2 opened, its kickback reached S2 while S2's
gate was still closing, and the zero of the decision lay 0.59 us early.

Closed-loop bench
-----------------

``benches/dll.sp`` drives ``zc_comp`` and ``dll`` from ``bias`` on the resonator test load,
with a behavioural switch of 1 kOhm from OSC_DRV to VDDL while TOP is high and one to VSSL
while BOT is high, at VSUP = 0.8 V. The resonator starts at the full-settling swing with
OSC_DRV at a top peak. The bench runs in two parts:

1. The lock search. Each short run of four cycles holds both controls through bench
   switches and opens the drive switches, so a pulse far from its peak cannot upset the
   swing. It measures each pulse's error from its OSC_IN extreme, each loop's decision
   variable at its latch's clock, and the drift of LP per cycle. Runs at 0.5 and 0.9 V
   place each control near its pulse's zero, and two runs 30 mV apart there give the zero of
   each decision and of LP's drift by secant. A decision that does not fall as its control
   rises ends the search without figures.
2. The record. The controls and LP start at their zeros with the hold switches open, and
   three warm-up cycles are followed by 40 recorded ones. The deck prints the charge per
   cycle of each supply, and ``hosprim dll post`` reads the pulse centres of the record
   against the OSC_DRV peaks.

``make dll-check`` runs the bench at the six corners and writes its table with ``hosprim dll
check``.

The bench at the six corners found no lock at four corners and a record that misses at the
other two (centre errors of 15.9 and 46.6% of T). The table and the analysis are on the
attempts page. One run with its record takes about 26 minutes on one core at its default step of 5 ns.

State and misses
----------------

These are open and stand in ``signoff/pending``:

- Pulse centre: the loop misses at every corner on the dll bench (see the attempts page).
- Power: the two loops draw 1004 to 1072 fC per cycle on the bench against 243 fC (8 nA).
  Some forty plain gates switch in each loop's window, at 5 to 7 fC each, and each detector
  costs 10 to 20 fC.
- Simulation time: about 25 s a period on one core at the 5 ns step that the latches need,
  so ``make dll-check`` is not part of ``make test``, and ``loop_sense_swap`` runs only at a
  release.
- The second simulation of the lock waits for a lock at tt_27
  (``tests/test_dll_lock.py`` keeps it as a listed miss).
