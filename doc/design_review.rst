Design review
=============

The driver ``pulsedrv`` sustains the 32 kHz resonator by closing MP1 or MN1 for about
200 ns at each peak of OSC_DRV, with the pulses timed from the zero crossings of OSC_IN
(Section III of "Design of Ultra-Low Power Pulse-Driven MEMS Oscillator"). Before any of
the driver was drawn, its design was checked against the specification, and twelve faults
were found. Each was fixed in the design or accepted with a written reason. This page keeps
them, with the run that must hold each one.

So far only the comparator input pair ``zc_pair`` (``hosprim pair``) and its ringed copy
``zc_pair_gr`` (``hosprim ring``) are built, with DRC, LVS and extraction by ``signoff run``.
A finding whose run does not exist yet names its row in ``signoff/pending`` as
``pending: <key>``. When you build a part, keep its rule from the tables below, and remove
its pending row only when the run that replaces it passes in ``signoff run``.

Findings on the design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 37 22

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Stages that slew at nanoampere currents put several microseconds into the chain
       from OSC_IN to the switch gates. Their spread over corners alone is larger than
       the pulse centre budget of 3% of T (0.91 us).
     - blocker
     - Every stage that slews is burst biased, so the chain stays under 1.5 us at ss_27
       with a spread of 0.45 us or less. A chain-delay bench runs at all six corners
       before the timer is laid out. If three recorded attempts cannot meet the budget,
       the DLL is brought forward as a design change.
     - The first design measured its whole chain with ``benches/chain.sp``, from OSC_IN
       through ``zc_comp``, the quarter-period timer ``qtimer`` and both ``oneshot``
       cells at the six corners, and its pulse centre errors were 4.09 to 13.46% of T.
       ``benches/core_delay.sp`` measures the core's delay. Five attempts on the
       comparator page and four on the timer attempts page missed the budget, so the
       first design was retired and the DLL follows: pending
       ``project:comparator:delay``, ``project:bench:chain``,
       ``pulsedrv:spec:pulse_centre``, ``pulsedrv:spec:pulse_centre_mc``
   * - 2
     - The mismatch of the timer's current ratio k was missing from the centre budget.
       A small 1:4 mirror gives a sigma of 9% on k, which is over 2% of T at one sigma.
     - major
     - sigma(k)/k must be 1.3% or less, which takes about 300 um2 of gate per mirror unit.
       The other way is one current source and a ratio of MIM capacitors. The auto-zero
       switch has a half-size dummy, and its remaining charge is budgeted at 0.05 us.
     - The first design's ``qtimer`` set k by MIM plates and one source per stage, with
       half-size dummies on the auto-zero and hold switches. Its Monte Carlo
       (``benches/timer_mc.sp``, 20 samples at each corner) measured sigma(k)/k of 7.19
       to 28.23% and a 3 sigma of the pulse centre of 2.58 to 4.84 us, and the design was
       retired (see the timer attempts page): pending ``pulsedrv:spec:pulse_centre_mc``
   * - 3
     - Node initial conditions cannot hold the resonator's motional charge, because the
       operating point shorts Lx and opens Cx. An osc run set up that way starts with a
       static offset instead of an oscillation.
     - major
     - The motional charge (0.97 pC) is set by a source in series with Cx that steps to
       zero at t = 0, with .ic on OSC_IN, OSC_DRV and the low-pass node. A run with PD
       high must show the start swing within 1% in its first cycle and a decay of
       100(1 - exp(-39 pi/Q)) within 0.1 points.
     - ``make start-check`` with ideal switches held open (start source in
       ``benches/lib/resonator.sp``, see the model page); with PD high on the driver,
       pending: ``project:bench:osc_start_check``
   * - 4
     - A start below the steady swing makes a healthy driver grow during the record, so
       decay_pct reads negative, and the large early pulses shift the measured peaks.
     - blocker
     - Every osc run starts at the full-settling swing of equation (4) for the nominal
       design (0.786 V peak-to-peak at VSUP 0.8 V), the same at every corner, sample and
       fault. decay_pct is listed in as_printed because it can be negative.
     - The start swing ``res_vstart`` (0.785976 V, equation (6)) in
       ``benches/lib/resonator.sp``; pending: ``pulsedrv:spec:decay``,
       ``project:bench:osc_start_check``
   * - 5
     - decay_pct measures how the swing relaxes toward the design's own steady state, so
       a design sustained well above 0.2 V peak can still fail it.
     - minor
     - No change. With the switches at full settling, every corner settles within 0.4%
       of the start swing, so a healthy design reads near zero.
     - pending: ``pulsedrv:spec:decay``
   * - 6
     - Making MN1 and MP1 twenty times narrower still leaves about 0.38 V peak, so the
       amplitude row cannot catch it, and decay catches it only at ss_27.
     - blocker
     - The switches stay sized for full settling. The rsw row holds each switch, driven
       through its level shifter, at 40 kOhm or less at every corner, and switch_narrow
       is aimed at it. switch_narrow_decay is kept, and a miss is listed with its
       measured effect.
     - pending: ``pulsedrv:spec:rsw``, ``project:fault:switch_narrow``,
       ``project:fault:switch_narrow_decay``
   * - 7
     - A comparator input device made 30% narrower moves the pulses by only 1.0 to 1.3%
       of T, which is inside the 3% centre row.
     - major
     - offset_bound (mean plus and minus three sigma within 9 mV) catches it.
       pair_shrink_centre is kept with its expected miss listed, and the osc bench prints
       the skew between top and bottom pulses as a diagnostic.
     - pending: ``pulsedrv:spec:offset_bound``, ``project:fault:pair_shrink_offset``,
       ``project:fault:pair_shrink_centre``
   * - 8
     - After a long power-down, and at power-on, OSC_IN lies below the comparator offset,
       so no CLK edge comes and no pulse is fired.
     - major
     - A Pierce-style start-up amplifier with a negative resistance well above Rx is part
       of the driver. Free-running kicks were rejected, because one 0.4 V step on
       OSC_DRV rings OSC_IN by only about 4 mV. The startup row asks for 0.2 V peak
       within 500 cycles from rest.
     - pending: ``pulsedrv:spec:startup``
   * - 9
     - Stacking cannot hold the power-down leakage under 2 nA. One minimum-length pfet
       already leaks more than the row at ff_85, and off devices in the 1.8 V domain see
       1.8 V rather than 0.9 V.
     - major
     - Every pfet that can be off in power-down has L of 0.5 um or more. Leakage per
       micron is measured at 1.8 V, and a hand sum is kept beside leak_na.
     - pending: ``pulsedrv:spec:leakage``
   * - 10
     - Plain inverters and Schmitt triggers on microsecond edges conduct crowbar current.
       One Schmitt trigger alone takes about 0.24 uW, far over the 50 nW row.
     - major
     - Every gate whose input edge is slower than about 50 ns is current limited from the
       reference, with positive feedback only as an addition. Stages are tapered up to
       the one-shot and CLKOUT.
     - Within the comparator, every gate on a slow edge is starved from the reference
       (stages 3 and 4 of ``zc_core``, the phase gates of ``zc_comp``), and the charge
       per cycle is measured by ``benches/chain.sp`` (``signoff sim
       signoff/pulsedrv.toml chain --schematic``: 253 to 324 fC for the comparator, see
       the comparator page). The first design starved every gate of ``qtimer`` and
       ``oneshot`` on a slow edge too, and the chain bench measured 25.1 to 40.6 nA for
       the timer and 19.6 to 52.7 nA for the one-shots before the design was retired
       (see the timer attempts page). The power stays pending:
       ``pulsedrv:spec:power``, ``project:comparator:power``
   * - 11
     - If ``--w`` were the total width, the example pair would have a quarter of the
       intended gate area and twice the offset (3.88 mV instead of 1.94 mV sigma).
     - major
     - ``--w`` is the finger width. The load devices have at least 28 um2 each, and the
       systematic offset is held to 1 mV or less.
     - ``hosprim pair`` today. ``hosprim pair --dev nfet_01v8 --w 4 --l 2 --nf 4
       --pattern ABBA/BAAB`` draws 16 um per device, and the LVS of ``zc_pair`` in
       ``signoff run`` matches four fingers of w = 4 um on each device. The load
       ``zc_load`` has 32 um2 per device. The offset rows are met on the schematic of
       ``zc_core`` at all six corners (``signoff sim signoff/pulsedrv.toml offset
       --corner C --schematic --samples 40``: sigma 1.48 to 1.66 mV, systematic -0.20 mV,
       see the comparator page); they stay pending until the layout exists:
       ``pulsedrv:spec:offset_sigma``, ``pulsedrv:spec:offset_bound``
   * - 12
     - The CI time had no margin and counted the fault runs wrongly. On two cores the
       runs took 50 to 55 of the 60 minutes.
     - major
     - The runs were counted again with the new rows. One osc run is timed on the
       extracted netlist before the driver layout is finished. The top cell may use
       parasitics "c" only if every figure stays within 1% of the "rc" run, with the
       reason written down.
     - pending: ``project:ci_timing``

Cases found later
-----------------

Three more cases were raised in a second reading of the design. Each holds for the design
as it stands. The parts they concern are not built, so each is kept as a pending row, and the
rule below goes into the description of the part. The runs behind the figures are given
in "Runs for the review cases".

.. list-table::
   :header-rows: 1
   :widths: 3 30 14 22 31

   * - #
     - Case
     - Verdict
     - Held by
     - Rule the part must keep
   * - 1
     - At a small swing, each pulse couples through Cp onto OSC_IN (52 mV for a 0.4 V
       step) and flips the comparator at once. The loop then runs far above 32 kHz on
       its own feedthrough, the pulse count turns the start-up amplifier off, and the
       resonator never starts. The threshold is 46 mV peak on OSC_IN at VSUP 0.8 V.
     - not built yet
     - pending: ``project:review:startup_feedthrough``
     - MP1 and MN1 stay off while the start-up amplifier runs. The hand-over is made on
       the OSC_IN amplitude, well above the feedthrough threshold (for example 100 mV
       peak), and not on a pulse count.
   * - 2
     - With PD tied low there is no falling edge of PD, and the start-up state can power
       up as finished. An oscillation lost while PD is low is not restarted either, so
       CLKOUT stays dead until PD is toggled.
     - not built yet
     - pending: ``project:review:restart``
     - The start-up state is reset at power-on as well as by PD, and the amplifier is
       enabled again whenever CLK edges stop. The startup bench gains a run with VDD
       ramping while PD is low and a run in which the oscillation is lost.
   * - 3
     - The comparator's low-pass reference settles with a 10 ms time constant, and the
       43-cycle osc record sees only 12% of its drift. An error of tens of millivolts
       from leakage or from uneven conduction of the pseudo-resistor stays unseen.
     - not built yet
     - pending: ``project:review:lowpass_drift``
     - Every osc record, at each corner and sample, starts from the low-pass node's
       periodic steady value, found by shooting on its drift per cycle while the
       oscillation runs.

Findings of the second review
-----------------------------

Findings 16 to 20 come from the plan's second review, after its start-up and comparator
reference were revised. Findings 13 to 15 are the three cases above.

.. list-table::
   :header-rows: 1
   :widths: 3 32 8 32 25

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 16
     - The reference error had no line in the pulse centre budget. A 5 mV error costs
       about 0.99 us, and the offset bench cannot see it.
     - major
     - A 2 mV line (0.05 us) for the reference error, systematic plus 3 sigma. The
       chain bench drives the whole comparator with the sine and prints ref_err_mv.
     - ``benches/chain.sp`` on ``zc_comp`` and ``benches/lp_peak.sp`` on ``zc_lp``, each at
       six corners and over 40 samples (``make chain-mc``). ``zc_lp`` meets 2 mV with its
       samples at the peaks; ``zc_comp``, sampling at the CLK edges, does not: pending
       ``project:comparator:reference``
   * - 17
     - A pseudo-resistor low-pass cannot hold its time constant over the corners. Its
       conductance spreads 100 to 500 times, and at ff_85 its ripple leads the crossing
       by 3.8% of T.
     - major
     - The reference is linear and tracks the corners, for example a switched-capacitor
       resistor clocked away from the crossings with tau = (C_LP/C_s) T/2, and tau lies
       between 0.77 and 2 ms at every corner.
     - ``zc_lp`` is such a resistor. With its samples at the peaks its tau is 1.61 to
       1.69 ms at the six corners (``benches/lp_peak.sp``). Clocked from CLK inside
       ``zc_comp`` it is 0.74 to 1.18 ms (``benches/chain.sp``): pending
       ``project:comparator:reference``
   * - 18
     - The startup figure could be met with no oscillation: a runaway, a VDD ramp or a
       floating OSC_DRV reads as a 0.4 V swing, and the start-up amplifier alone swings
       0.3 to 0.43 V.
     - blocker
     - A start counts only after 50 cycles of 0.4 V swing about each period's mean, with
       the CLK period within 2% of T and the pulsed loop running. The Cx source current
       is printed beside it, and a self-test without the amplifier must print no start.
     - pending: ``pulsedrv:spec:startup``, ``project:cell:startup_amp``
   * - 19
     - A hand-over threshold near 100 mV sits at a runaway's own feedthrough, 52 mV on
       top of up to 46 mV of ringing.
     - major
     - The threshold is 150 mV or more, and any CLK half period shorter than T/4
       (7.6 us) drops the state to start-up. Lost-oscillation starts at 45 and 90 mV are
       added.
     - The first design's ``qtimer`` gave SHORT for a half period shorter than about
       10 us, and ``benches/timer_modes.sp`` ran it at twice and ten times the CLK rate.
       It missed at ss_27, high at the nominal rate and low at ten times it (see the
       timer attempts page), and was retired with the design. The check belongs to the
       start-up logic, which is not built: pending ``pulsedrv:spec:startup``,
       ``project:startup:short_half_period``
   * - 20
     - The CI time table left out the shooting runs and undercounted start-up, about 142
       minutes on one core in all.
     - major
     - Startup runs end 50 cycles after their figure or at 500 cycles, Monte Carlo
       samples are placed with one short run on the corner's shooting slope, and both
       are timed before layout.
     - pending: ``project:ci_timing``
   * - 21
     - MP1 cannot be turned on by its other rail: at VGS = -0.8 V a 10 um pfet gives 0.59 MOhm at
       tt_27.
     - blocker
     - MP1's gate swings from VDDL to VSS and MN1's from VSSL to VDD, each shifter an inverter
       between the rails it drives to.
     - pending: ``pulsedrv:spec:rsw``, ``project:cell:level_shifters``
   * - 22
     - The power table did not close: at 15 fC per limited gate the loop alone would draw about
       22 nA.
     - major
     - Gates on ramps are limited to about 1 nA, every other gate sees fast edges, and the loop's
       line is 8 nA.
     - ``benches/dll.sp`` prints each block's charge per cycle: with the second loop the loops
       draw 1300 to 1587 fC against 243 fC and ``zc_comp`` 217 to 245 fC against 167 fC in the
       8-cycle records at tt_27, ff_27 and ff_85 (see the attempts page), pending ``project:dll:power``, ``project:comparator:power``
   * - 23
     - The loop could not be shown to lock before the hand-over, and a control could come up
       outside its range.
     - major
     - Controls clamped and set to mid-range by PD, every pulse within 3% of T by the 150 mV
       hand-over, and lock within 150 cycles from either end at 150 mV.
     - PD sets VTOP and VBOT to VDD/4 (``dll_ctl``); the lock bench is issue 16's, pending
       ``project:bench:dll``
   * - 24
     - The pulse centre table missed in-window charge on OSC_IN and used the wrong gain.
     - major
     - Every switch on OSC_IN other than S1 and S2 acts outside the window, and the table carries
       lines for kickback, feedthrough and the start-up amplifier.
     - ``cells/dll.spice`` reconnects the reference's track capacitors after S2 (TRA and TRB);
       ``benches/dll.sp`` prints centre_err_pct, which misses at ff_27 and ff_85 with the
       second loop (see the attempts page), pending ``pulsedrv:spec:pulse_centre``, ``project:bench:dll``
   * - 25
     - The second simulation compared the loop with the zero of the bench's centre error instead
       of the zero of its own decision.
     - major
     - The opened sweep reads the zero of S1 - S2, the closed loop must settle within one step of
       it, and the centre error there must match the hand sum within 0.05 us.
     - ``benches/dll_open.sp`` reads the decision with the loop opened (``tests/test_dll.py``),
       and ``benches/dll.sp`` searches the decision's zero with the controls held; at tt_27
       VBOT settles within a step of its zero and VTOP does not, and both centres miss the hand
       sum (``tests/test_dll_lock.py``, listed misses), pending ``project:dll:lock_check``
   * - 26
     - Reference samples at E0 take up the window's offset, V_os/2 of reference error.
     - minor
     - The reference samples at the start of each pulse.
     - ``cells/dll.spice`` ends TRA and TRB with the pulses; ``benches/dll.sp`` prints
       ``ref_err_mv`` with the loop's samples, which is not a locked figure yet, pending
       ``project:comparator:reference``, ``project:bench:dll``
   * - 27
     - One controlled delay cannot serve both pulses.
     - minor
     - Each pulse has its own controlled delay.
     - First loop. It held one loop for each pulse, and on ``benches/dll.sp`` one loop's pulse
       still moved the other's (see the attempts page). The second loop keeps a controlled
       delay for each pulse and starts MN1's from the MP1 loop's E0 (finding 37)
   * - 28
     - The CI time table undercounted the fault and start-up runs.
     - minor
     - The table is recounted, and on 2 cores the further starts run at the two slowest corners.
     - pending: ``project:ci_timing``, ``project:dll:sim_time``
   * - 29
     - A small fixed step cannot cross the range in time.
     - major
     - A step of about 100 ns, or a correction proportional to S2 - S1.
     - The pump gives a fixed step, which ``benches/dll.sp`` reads as 5.8 to 8.8 mV a period
       with the second loop (about 0.2 us at tt_27); the run from a clamp is issue 16's, pending
       ``project:bench:dll``
   * - 30
     - Shared window circuits collide when the controls start far apart.
     - major
     - Each pulse has its own loop: control, delay, window and clocked comparator.
     - First loop. The second loop keeps a whole loop for each pulse as well, so two windows
       never share a circuit; the run from opposite ends is issue 16's, pending
       ``project:bench:dll``
   * - 31
     - A clamp can hold a pulse at the wrong extreme.
     - major
     - The range stays under T/2, or the loop checks the side of S1.
     - The first loop's boost was retired with it. The second loop has the side check of
       finding 34 (``benches/dll_side.sp``); the sweep of the comparator delay from 4 to 19 us
       is issue 16's, pending ``project:bench:dll``
   * - 32
     - A hand-over criterion of 1% of T fails on the comparator offset alone.
     - minor
     - Every pulse within 3% of T at the hand-over and within 150 cycles from a clamp.
     - pending: ``pulsedrv:spec:startup``, ``project:bench:dll``


Findings of the fourth review
-----------------------------

Findings 33 to 37 come from the plan's fourth review, after the first loop was replaced by a
loop timed only from the rising CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 3 32 8 32 25

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 33
     - SHORT still timed the falling CLK edge, so at ss it would drop the driver to start-up
       every period.
     - major
     - SHORT times the interval between rising CLK edges, and CLK only has to fall before the
       next rising edge.
     - ``hosprim dll post`` counts the periods of the dll bench's record in which CLK did not
       fall (``clk_unfallen``) and ``hosprim dll check`` misses a corner on one. SHORT comes
       with the start-up logic, pending ``project:startup:short_half_period``
   * - 34
     - A clamp still held MP1 near the wrong extreme with a rising comparator delay of
       19 us.
     - major
     - A control that meets its clamp with S1 on the wrong side walks away from the clamp
       until S1 is on the right side, and the ranges are set in control volts.
     - The side check of ``cells/dll.spice`` (``dll_side``) and ``benches/dll_side.sp`` with
       ``make dll-side``; the runs are on the attempts page, pending ``project:dll:side_check``
   * - 35
     - A factor of two in delay per volt breaks the step line or the lock time.
     - major
     - The delay per volt stays within 15% across the range at every corner, or the
       correction is proportional to S2 - S1.
     - The opened sweep (``make dll-open``) at tt_27, ss_27 and ff_27, with the delay per volt
       on the pulse timing loop page, pending ``project:dll:delay_per_volt``
   * - 36
     - The CI table could not carry the loop at the first loop's 7 to 25 s a period.
     - major
     - One period may cost at most 0.5 s on one core; the dll bench prints its seconds per
       period and is compared with a run at a 5 ns step limit.
     - ``sec_per_period`` of ``hosprim dll post`` and ``make dll-step``, pending
       ``project:dll:sim_time``
   * - 37
     - A shared window generator collides at ss, where a late MN1 window is still open when
       the next MP1 window starts.
     - minor
     - MP1's window takes precedence, and an open MN1 window is closed and counted as late.
     - The second loop shares no window: each pulse has its own, and a loop ignores a start
       that comes while its own window is open. The MN1 window must end before the next MP1
       E0, which the dll bench checks at every corner as a pulse of every peak
   * - 38
     - Drawn wiring nearly doubled O1's capacitance, so CLK stopped at ss and chattered at tt.
     - major
     - O1 clamped about a replica of stage 2's trip; the clamp current boosts O2.
     - ``make clk-edges``; ``tests/test_edges.py`` at ss_85
   * - 39
     - The OSC_IN bias held no level: PRM rose to VDD and VM sat 0.18 to 0.33 V high.
     - major
     - VM from diodes in own wells; bounded pseudo-resistors from OSC_IN and LP to VM.
     - the osc_bias, osc_hold and osc_float benches

Findings 10, 16 and 17 and the comparator's share of finding 1 are held by the chain bench
``benches/chain.sp`` on ``zc_comp``, by ``benches/lp_peak.sp`` on ``zc_lp`` and by their
Monte Carlo (``make chain-mc``); finding 11 by the offset runs. The figures are on the
comparator page.
