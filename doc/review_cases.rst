Runs for the review cases
=========================

The three cases of the second reading of the design concern the start-up of the driver
and the start state of the osc bench. The driver is not built, so none of them can be run
on it. Case 1 depends only
on the resonator test load and the size of the pulse steps, so it was run with ideal
elements. Case 3 is a matter of one time constant and is a hand calculation. Case 2 needs the
start-up logic and has no run yet.

Feedthrough run
---------------

The deck ``benches/review/feedthrough.sp`` holds five copies of the resonator test load
(Table 1 of "Design of Ultra-Low Power Pulse-Driven MEMS Oscillator", with Cp 0.3 pF,
Co1 2.0 pF and Co2 2.0 pF), each driven on OSC_DRV through 1 kOhm by a step with a 20 ns
rise.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Load
     - Drive
   * - ``Xheld``
     - resonator at rest, 0.4 V step, source held
   * - ``Xfull``
     - resonator at rest, 0.8 V step, source held
   * - ``Xpulse``
     - resonator at rest, 0.4 V step, switch opened 200 ns after the step as in the driver
   * - ``Xring30``
     - ringing at 30 mV peak on OSC_IN and on OSC_DRV, stepped to +0.4 V at the OSC_DRV top
   * - ``Xring60``
     - the same at 60 mV peak

The run uses ``uic``, because the ringing loads are set up by their node voltages at zero
motional current. OSC_IN is biased through 1 TOhm, so that its own settling does not
disturb a ring of a few millivolts. The deck has no device models, so ngspice threads play
no part. You can repeat the run from the repository root in a folder of your own:

.. code-block:: sh

   mkdir -p /tmp/review_ft
   cp benches/review/feedthrough.sp /tmp/review_ft/
   cd /tmp/review_ft && ngspice -b feedthrough.sp

Every figure below was printed by that run (ngspice-45, 0.1 s).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Figure
     - Run
     - Hand
     - Hand calculation
   * - ``jump_04_mv``
     - 52.18 mV
     - 52.17 mV
     - 0.4 V times Cp/(Cp + Co1) = 0.1304
   * - ``jump_08_mv``
     - 104.35 mV
     - 104.35 mV
     - 0.8 V times 0.1304
   * - ``ring_held_mv``
     - 3.97 mV
     - 3.98 mV
     - 0.348 V across the motional branch, times Cx||(Co1 + Cp), over Co1 + Cp
   * - ``ring_released_mv``
     - 3.48 mV
     - 3.49 mV
     - 0.348 V times Cx||C_L gives 9.07 fC, which moves OSC_IN by
       Co2/(Co1 Co2 + Cp (Co1 + Co2)) = 0.385 V/pC
   * - ``threshold_mv``
     - 46.16 mV
     - 46.15 mV
     - 0.1304 times 0.4 V, over 1.1304

The ring is half the peak-to-peak swing of OSC_IN from 20 us to 150 us. The threshold is
the swing at which the MP1 step, made at the top of OSC_DRV, lifts OSC_IN from its bottom
exactly to its centre. It is interpolated between ``margin_30_mv`` (+18.27 mV, against a
hand value of +18.26 mV) and ``margin_60_mv`` (-15.64 mV, against -15.65 mV). Any
capacitance that the driver adds at OSC_IN, such as the comparator's gates, lowers the
coupling, so these ideal figures are upper bounds.

Case 1 (feedthrough at start-up)
--------------------------------

The chain of numbers in the case follows from the design, with two remarks.

* Cp/(Cp + Co1) is 0.13, and the jumps of 52 mV and 104 mV match the run.
* 52 mV is five times a comparator offset of 10 mV, and above the 9 mV limit of the
  offset_bound row, so OSC_IN going from -10 mV to +42 mV flips CLK at once.
* The half period shrinks toward d k/(k - 1), where d is the chain delay. With d of 1.5 us
  and k a little above 2, that is about 3 us, as the case says.
* The figure of 46 mV peak is not given a derivation in the case. It follows if the MP1
  step is 0.4 V less the OSC_DRV swing, and that swing equals the OSC_IN swing because
  Co1 equals Co2. The run gives 46.2 mV. A comparator offset of up to 9 mV moves the
  threshold to between 38 mV and 54 mV, so a hand-over at 100 mV peak keeps a margin of
  nearly two.
* The single-step ring that the design quotes as about 4.5 mV does not follow. The run
  gives 3.97 mV with the switch held and 3.48 mV with it opened after T_ON, because only
  87% of the step appears across the motional branch, and an open switch lets OSC_DRV move
  with the ring. The conclusion that a single kick cannot start the resonator is unchanged.

The osc bench starts at full swing and does not see this. The startup bench starts from
rest, so once built it would show the fault as a startup row failure, not as a fast
CLKOUT. Verdict: not built yet. The case is held as ``project:review:startup_feedthrough``.

Case 2 (power-on and lost oscillation)
--------------------------------------

The design enables the start-up amplifier only on a falling edge of PD and turns it off
after a set number of pulses. With PD tied low there is no such edge, and nothing defines
the state of the pulse counter at power-on. An oscillation lost while PD is low leaves the
counter finished. In both cases OSC_IN stays below the comparator offset, and the startup
bench, which only lowers PD, cannot see it. The case follows from the design as written.
Verdict: not built yet. The case is held as ``project:review:restart``.

Case 3 (drift of the low-pass reference)
----------------------------------------

The low-pass time constant is 10 GOhm times 1 pF, or 10 ms. The osc run lasts 43 cycles of
30.35 us (3 warm-up cycles and a record of 40), which is 1.305 ms.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Hand value
   * - share of the drift over the 43 cycles, 1 - exp(-1.305/10)
     - 12.2%
   * - share of the drift inside the 40-cycle record
     - 11.3%
   * - slope of OSC_IN at its crossing, 2 pi f times 0.393 V
     - 81.4 mV/us
   * - pulse shift for a 30 mV reference error (3 pA into 10 GOhm), doubled by the timer
     - 0.74 us
   * - reference error reached by the end of the run
     - 3.7 mV
   * - pulse shift that the osc bench can see
     - 0.09 us

The numbers of the case follow. The 0.74 us shift plus the chain spread of 0.45 us alone
exceeds the 0.91 us budget, and the offset bench, which drives the comparator inputs
directly, cannot see it either. Shooting on the drift per cycle adds runs at every corner
and sample, which count against the CI time (``project:ci_timing``). Verdict: not built
yet. The case is held as ``project:review:lowpass_drift``.
