Pulse timing loop
=================

``dll`` places the two switch pulses at the OSC_IN extremes with a peak-locked delay loop
for each pulse. Only the rising CLK edge is a timing reference. The MP1 pulse (``TOP``)
belongs to the OSC_IN bottom, and its controlled delay runs from the rising CLK edge. The
MN1 pulse (``BOT``) belongs to the OSC_IN top, and its controlled delay runs from the MP1
loop's E0, so it is close to T/2 whatever the comparator does. Each loop measures its own
pulse against OSC_IN, so the comparator's delays, offset and reference error lie inside the
loop. The cell is a schematic in ``cells/dll.spice``. This is the second loop of the project;
the first, which timed MN1 from the falling CLK edge, is described on the attempts page with
the reason it was replaced. Every figure of the specification that depends on the loop stands
in ``signoff/pending``.

Ports
-----

==========  =========  ========================================================
port        direction  function
==========  =========  ========================================================
OSC_IN      input      resonator sense node, sampled by S1 and S2 of each loop
CLK         input      comparator output; its rising edge starts the MP1 loop
TOP, BOT    output     1.8 V pulses for MP1 and MN1, 110 to 250 ns wide
TRA, TRB    output     sample input of ``zc_comp``: CSA tracks while TRA is high,
                       CSB while TRB is high
VTOP, VBOT  inout      the two controls, on about 0.4 pF each
PD          input      power-down, active high; ends every run, sets both controls
                       to VDD/4 and clears the side check
VBP, VBN    input      gate lines from ``bias``
VDD, VSS    supply     1.8 V and ground
==========  =========  ========================================================

One loop
--------

Both loops are instances of ``dll_loop`` and differ only in their start, the size of the
controlled delay's capacitor and the latches that decide their sense. A run of one loop
goes through these steps:

1. The loop is READY once its start input is low and its last run has ended. A rising start
   then sets RUN. An edge that comes while the loop runs is ignored.
2. The controlled delay ramps X from VSS on a VBP source of about half a unit, and a pfet
   pair compares X with the lower of the control VC and the mid-supply reference VM. When X
   passes it, TRIP is set (the instant E0). The delay is linear in VC from VSS up to VM,
   and a control above VM gives the delay at VM, so E0 always comes.
3. At E0 the window W opens. S1 stops tracking OSC_IN, the first delay d runs, the pulse
   lasts for T_ON, a second delay d runs and S2 stops tracking. The two delays d run on one
   source, steered to RA for the first and RB for the second, so they differ only by their
   capacitors and detectors. The window is centred on the pulse for any d and T_ON as long
   as the two are equal.
4. Two gates after S2 opens, CK clocks the decision latch, which compares S1 with S2. The
   pump then moves VC by one step up or down for the length of the pump ramp. The pump's end
   sets DONE, which closes the window, resets RUN and clears the window's detectors.

The MP1 loop's decision latch has a pfet pair, because its samples sit near the OSC_IN
bottom, and S1 above S2 lengthens its delay. The MN1 loop's latch has an nfet pair, and S2
above S1 lengthens its delay. The MN1 loop's start is the MP1 loop's TRIP, so its delay runs
from the MP1 loop's E0, and its ramp capacitor is larger because its lock lies near T/2 from
there at every corner.

``zc_comp`` takes its reference's samples from the loop. TRA falls at the start of the MP1
pulse and is set again once the MN1 window has closed, and TRB does the same for the MN1
pulse, so the track capacitors reconnect to OSC_IN only outside the windows.

Side check
----------

A control that meets its clamp while S1 lies on the wrong side of VM (above it for MP1,
below it for MN1) walks away from the clamp, one step a period, until S1 lies on the right
side again, and the normal sense takes over from there. Two small latches are clocked by W:
one compares OSC_IN just after E0, where it equals S1, with VM, and the other compares VC
with VM. A control above VM with S1 on the wrong side sets WALK, which forces a down step
every period until S1 reads the right side. Above VM the control takes no up step. The
lower end of the range is VSS, where the delay is the pair's own response, some hundreds of
nanoseconds. At that clamp a wrong-side S1 puts the MP1 pulse past the OSC_IN top, where the
normal sense already lengthens the delay, so the lower clamp needs no walk.

Detectors and latches
---------------------

Every gate on a slow edge is a detector: three stages, each against a limiter of about half
a unit, with no feedback. The trip therefore has one solution at every ramp value. A
detector with a positive-feedback snap, as the first loop had, was found to snap with its
ramp at 0.36 V instead of 0.48 V when the simulator took a 1 us step, because the snapped
state is a solution of that step too. The third stage sets a full-rail latch, which holds
until its clear. Every stage is held at rest while the latch is set or cleared, so no stage
conducts after the trip and none is left part-way when the clear lets go.

Every stored state is a NOR latch that changes only through its set or reset input. The
window's detectors are cleared by DONE and not by the window's fall, so the pump's end cannot
clear itself before DONE holds. The controlled delay's tail stays on between runs, so that
its mirror holds the pair's output low when the ramp is released; a tail started with the
ramp left that output floating, and at ss_27 the detector took it for a trip.

Opened loop
-----------

``make dll-open`` holds both controls at each of 0.05, 0.15, 0.4, 0.5, 0.75 and 0.85 V at
tt_27, ss_27 and ff_27 with the comparator's rising delay at 10 us, and ``hosprim dll slope``
reads each controlled delay (MP1's from the rising CLK edge, MN1's from MP1's E0). The runs
were made with ``signoff sim signoff/pulsedrv.toml dll_open --schematic --corner C --at
vc=... --out ...`` for each corner at the commit that added this section:

==========  =====  ===============================  =============================  ==========
corner      loop   delays at 0.05 ... 0.85 V (us)   per volt, low / middle / high  largest /
                                                    end (us/V)                     least
==========  =====  ===============================  =============================  ==========
tt_27       MP1    3.44, 5.93, 12.57, 15.17,        24.9 / 26.0 / 23.7             1.12
                   21.31, 23.69
tt_27       MN1    3.97, 7.23, none, 18.91, none,   32.6 / 33.4 / 33.4 (three      no E0 at
                   none                             points)                        three
ss_27       MP1    4.74, 8.37, 17.67, 21.17, none,  36.3 / 34.9 / wraps            passes a
                   3.07 (from the next edge)                                       period
ss_27       MN1    5.47, 10.12, none, none, none,   46.5 / 45.4 (three points)     no E0 at
                   41.86                                                           three
ff_27       MP1    2.52, 4.27, 8.84, 10.55, 15.20,  17.5 / 17.2 / 15.6             1.19
                   16.76
ff_27       MN1    2.91, 5.21, 11.04, 13.30, 19.40, 23.1 / 22.6 / 17.1             1.42
                   21.11
==========  =====  ===============================  =============================  ==========

Only MP1 at tt_27 stays within the 15% that the Pulse timing section allows. The delay
begins near 2 us at VSS, not some hundreds of nanoseconds, and at ss_27 its range is longer
than a period, so the range in control volts is not yet set for the slowest corner. A missing
E0 is a loop that did not run in the measured period (see the attempts page). The first delay
d reads 2.54 to 2.63 us at tt_27, 4.04 to 4.09 us at ss_27 and 1.63 to 1.66 us at ff_27, and
T_ON 140 to 151, 247 to 256 and 84 to 91 ns. The two loops draw 1429 to 1744 fC a period
from VDD where both ran, against 243 fC.

.. figure:: dll_slope.png

   Controlled delay against control at three corners; drawn by ``hosprim dll slope`` from the
   runs above and copied here. A corner's missing point is a run without that loop's E0.

At tt_27 a run of one warm-up period (``--at warm=1``, as ``tests/test_dll.py`` runs) read
the MP1 delay 52 ns, the MN1 delay 60 ns and T_ON 6.6 ns longer than the bench's three
warm-up periods at vc 0.15 V.

On the resonator
----------------

The closed loop's figures and the lock search are on the attempts page (second loop,
attempt 2): with an 8-cycle record the pulse centres lie within 1.97% of T at tt_27 and miss
at ff_27 and ff_85, and the search stops at tt_85, ss_27 and ss_85. The dll bench takes 191
to 214 s a simulated period on one core, against the 0.5 s of the architecture.

Benches
-------

``benches/dll_open.sp`` drives the cell with the 0.39 V peak sine and an ideal CLK 10 us
after each rising crossing, with both controls held by sources, and prints both loops'
delays, pulse centres and decisions in the fourth period.

``benches/dll.sp`` drives ``zc_comp`` and ``dll`` from ``bias`` on the resonator test load,
with a behavioural switch of 1 kOhm from OSC_DRV to VDDL while TOP is high and one to VSSL
while BOT is high, at VSUP = 0.8 V. It runs a lock search of four short runs with the
controls held and the drive switches open, then a record of 3 warm-up and 40 cycles from the
search's zero with the loop free; ``--at record=8`` shortens the record and ``--at search=0``
starts it from ``vtop0``, ``vbot0`` and ``lp0`` without the search. ``hosprim dll post`` reads the record's pulse centres
against the OSC_DRV peaks, ``lock_cycles``, the periods in which CLK did not fall and the
seconds of simulation per period. ``make dll-check`` runs the six corners and writes the
table with ``hosprim dll check``.

``benches/dll_side.sp`` is the side check. The comparator is replaced by an ideal crossing
detector: OSC_IN is the 0.39 V peak sine and CLK rises a set delay after each rising
crossing. Both loops run free from set control starts, and ``hosprim dll side`` reads the
cycle from which both pulses hold their own peaks and whether a pulse rests at the wrong
extreme. ``make dll-side`` runs MP1 from its upper clamp with a rising delay of 19 us and
from its lower clamp with 4 us at tt_27, ss_27 and ff_27.

Every deck of the loop runs with gear integration, chgtol of 1e-16 and rshunt of 100 TOhm. The
default charge tolerance is larger than the charge on the loop's ramps, and without rshunt the
solver left the nodes between series devices at up to -3.4 V in a step where another block
switched, after which full-rail latches of the loop changed state with no input.
