Pulse timing loop
=================

``dll`` places the two switch pulses at the OSC_IN extremes with a peak-locked delay loop
for each pulse. The MP1 pulse (``TOP``) is timed from the rising CLK edge and belongs to
the OSC_IN bottom, and the MN1 pulse (``BOT``) is timed from the falling edge and belongs to
the OSC_IN top. Each loop measures its own pulse against OSC_IN, so the comparator's delay,
offset and reference error lie inside the loop. The cell is a schematic in
``cells/dll.spice``. It has run opened on an ideal CLK, but it has not yet given a clean
closed-loop record on the resonator, so every figure of the specification that depends on
it stands in ``signoff/pending``.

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
   ramp,
   up when the pulse is early and down when it is late. The end of the pump ramp closes the
   window.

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

Before the latch was clocked two gates after S2 opened, its kickback reached S2 while S2's
gate was still closing, and the zero of the decision lay 0.59 us early.

State and misses
----------------

These are open and stand in ``signoff/pending``:

- Power: the two loops draw about 1000 fC per cycle against 243 fC (8 nA). Some forty
  plain gates switch in each loop's window, at 5 to 7 fC each, and each detector costs 10
  to 20 fC.
- Closed loop: with ``zc_comp`` and the resonator, and both controls held at 0.7 V, some
  periods held an extra window, and looser simulator tolerances dropped or doubled more.
  A pulse placed near an OSC_IN crossing flips the comparator through its feedthrough,
  which is expected away from lock, so the closed record waits for the shooting of the
  controls to their lock values.
- Simulation time: about 11 s a period on one core at tt_27, so a dll run with its
  shooting would take some 10 minutes against the 15 s that the CI table gives an osc run.
- The dll bench, ``make dll-check``, the second simulation of the lock, the
  ``loop_sense_swap`` fault and the other five corners are not built or run.
