Pulsed-driver model
===================

``hosprim model`` computes the theory of Section III of "Design of Ultra-Low Power
Pulse-Driven MEMS Oscillator" for the project's resonator and holds it against ngspice with
ideal switches. The equations are written once in sympy (``hosprim/model.py``) and evaluated
with numpy. The resonator constants (Lx, Cx, Rx from Table 1, and the stated model values of
Cp, Co1 and Co2) are defined in ``hosprim/constants.py``, and fm, Q and the capacitances
below are computed from them. The paper writes a series combination of two capacitors as
``a || b``, and the model keeps that meaning.

Derived values
--------------

``hosprim model values`` prints:

============================  ===============================
quantity                      value
============================  ===============================
fm                            32.62 kHz
Q (branch, sqrt(Lx/Cx)/Rx)    4998
C_L = Cp + Co1 || Co2         1.300 pF
C_eq, equation (1)            26.07 fF
oscillation frequency         32.95 kHz (T = 30.35 us)
C_eq,sw = Co2 + Co1 || Cp     2.261 pF
loss term of (4)              40.34 fF
V_OSC,max, equation (6)       0.7860 V peak-to-peak at VSUP 0.8 V
E_SUP,max, equation (10)      25.37 fJ per cycle at VSUP 0.8 V
============================  ===============================

V_OSC is the peak-to-peak swing of OSC_DRV, as in the paper. The specification's amplitude
row is in volts peak, so its 0.2 V peak is a V_OSC of 0.4 V.

The residual voltage
--------------------

Equation (2) gives the residual voltage at a peak implicitly, with the settling factor
gamma = 1 - exp(-T_ON/(R_SW C_eq,sw)). ``model.rederive_residual()`` solves (2) for it in
sympy and subtracts the tanh form of (3), and the difference simplifies to zero. The step is
exact because gamma/(2 - gamma) = tanh(T_ON/(2 R_SW C_eq,sw)). A test also checks that a
wrong form, tanh of twice the argument, leaves a difference.

Sweep against R_SW
------------------

.. code-block:: sh

   hosprim model sweep-rsw --ton 200n -o build/model
   hosprim model sweep-rsw --ton 200n --rsw 1k,100k,1meg,10meg --spice -o build/model_ci

The command prints V_OSC from equations (4), (5) and (6), E_reg from (7) and E_SUP from (8),
(9) and (10) at each R_SW, and writes ``rsw_sweep.csv`` and ``rsw_sweep.png`` (both curves
against a logarithmic R_SW axis, with the asymptotes (5), (6), (9) and (10) dashed or
dotted). Values take SPICE suffixes (200n, 36.7k, 10meg). A bare ``M`` is refused, because
SPICE reads it as milli. ``--from``, ``--to`` and ``--points`` give a logarithmic range, and
``--rsw`` a list. A malformed value, a time, voltage or resistance that is not above zero,
a VSUP above VDD and an empty range give a message and exit code 2.

With ``--spice``, every point is also simulated and the model is compared with the
simulation. The command exits 1 if either figure differs by more than 10% at any point and
prints each miss. ``make model-check`` runs four points (1 kOhm, 100 kOhm, 1 MOhm and 10 MOhm,
covering full settling and the large-R_SW regime) and is part of ``make test``.
``make model-sweep`` runs 13 points from 1 kOhm to 10 MOhm.

Ideal-switch deck
-----------------

The deck (``hosprim/templates/ideal_switch.sp.j2``) holds the resonator test load, VDDL and
VSSL at 0.9 V plus and minus VSUP/2, and two ngspice switches of on-resistance R_SW from
OSC_DRV to VDDL and to VSSL. Each switch is on for T_ON between the half-swing crossings of
its control pulse. The pulses are centred on the OSC_DRV peaks, at multiples of half the
period that the resonator's own values give, starting with a bottom pulse at T/2. The deck
samples OSC_DRV 5 ns before and after each pulse, and integrates the supply power across it.
The mean of the two samples is the OSC_DRV level at that peak, and the distance between the
levels at successive peaks is V_OSC, which is the definition of equation (2).

The supply power is referred to mid-supply. At steady state the net charge per cycle is
zero and this equals the whole supply power, VSUP times the charge per pulse, which is
E_SUP of equation (8). While the start settles, the two pulses of a cycle do not carry equal
charge, and the whole power then includes the charging of the OSC_DRV mean level, which is
not a cost per cycle. Referred to VDD/2, the runs at 1 MOhm and 2.15 MOhm gave E_SUP within
0.15% of the model at 24 cycles; with the whole power they differed by 0.6 to 1.2%.

Each run is 40 cycles long. The first 30 pulses are left out while the mean level settles,
and a line through the remaining half-cycle swings gives the growth per cycle. At every
R_SW three runs start at 0.97, 1.0 and 1.03 times the model's swing, and the zero of a line
through their growth is the steady state. The energy per cycle is read off a line through
their energies at that swing. A zero that lies further outside the runs than their span is
shot again from there, for up to four rounds, so the result does not rest on the model's
guess. A growth that rises with the swing, or a zero at or below 0 V, is reported as no
steady state. Each run has its own folder, one thread and a deck of its own, and runs go in
parallel over the cores.

Start state
-----------

Every oscillation bench starts at a peak of OSC_DRV with the full-settling swing of equation
(6), 0.785976 V peak-to-peak. ``benches/lib/resonator.sp`` is generated from the package by
``make resonator-lib`` and holds the resonator test load as the subcircuit ``resonator`` with
a parameter ``vpp``. A node ``.ic`` alone cannot hold the motional charge, because the
operating point shorts Lx and opens Cx. The subcircuit therefore puts a source ``Vstart`` in
series with Cx, whose value at the operating point leaves Cx holding the charge of a peak
and which steps to zero in 10 ps at t = 0. The bench places OSC_DRV and OSC_IN at their
values at that peak:

.. code-block:: spice

   .include ../lib/resonator.sp
   Xres osc_in osc_drv resonator vpp={res_vstart}
   .ic v(osc_drv)={vmid+res_vstart/2} v(osc_in)={vmid-res_in_gain*res_vstart/2}

``benches/model/start_check.sp`` runs this start with both switches held open for three
warm-up cycles and a record of 40. ``make start-check`` requires the swing of the first
cycle to lie within 1% of the start, and the fall of a least-squares line through the 40
swings to lie within 0.1 points of 100(1 - exp(-39 pi/Q)). With the source removed, the
first cycle does not swing at all and the check fails, which a test keeps.

Results
-------

``make model-sweep`` at the commit that added this section printed the table below (ngspice
45, 39 runs on 8 cores, 2.2 s for the simulations). The differences are the model's
distance from the simulation in percent of the simulation.

=========  =========  ===========  ====== =============  ===============  ======
R_SW       V_OSC (4)  V_OSC sim    diff   E_SUP (8)      E_SUP sim        diff
=========  =========  ===========  ====== =============  ===============  ======
1k         0.7860 V   0.7859 V     0.00%  25.366 fJ      25.377 fJ        -0.04%
2.154k     0.7860 V   0.7859 V     0.00%  25.366 fJ      25.376 fJ        -0.04%
4.642k     0.7860 V   0.7859 V     0.01%  25.366 fJ      25.375 fJ        -0.04%
10k        0.7860 V   0.7859 V     0.01%  25.366 fJ      25.372 fJ        -0.03%
21.54k     0.7855 V   0.7854 V     0.01%  25.351 fJ      25.355 fJ        -0.02%
46.42k     0.7812 V   0.7811 V     0.01%  25.211 fJ      25.210 fJ        0.01%
100k       0.7671 V   0.7669 V     0.02%  24.755 fJ      24.747 fJ        0.03%
215.4k     0.7352 V   0.7351 V     0.02%  23.727 fJ      23.728 fJ        -0.00%
464.2k     0.6735 V   0.6734 V     0.02%  21.736 fJ      21.738 fJ        -0.01%
1meg       0.5699 V   0.5698 V     0.02%  18.393 fJ      18.392 fJ        0.01%
2.154meg   0.4280 V   0.4280 V     0.00%  13.812 fJ      13.809 fJ        0.02%
4.642meg   0.2785 V   0.2785 V     -0.00% 8.988 fJ       8.987 fJ         0.02%
10meg      0.1589 V   0.1589 V     0.00%  5.129 fJ       5.128 fJ         0.01%
=========  =========  ===========  ====== =============  ===============  ======

.. figure:: model_rsw_sweep.png

   Equations (4) to (10) against R_SW with the ngspice points, written by
   ``make model-sweep`` as ``build/model/rsw_sweep.png`` and copied here.

Every point agrees within 0.05%, far inside the 10% limit, so no corrected form is needed.
Equation (4) balances the energy that the pulses inject, C_eq,sw V_OSC Delta_V per cycle,
against the loss in Rx, and with Co1 equal to Co2 both sides are exact for ideal switches.
With Co1 different from Co2 the split of the branch voltage between OSC_IN and OSC_DRV
changes and (4) is no longer exact, which matters only for a later resonator model.

The start check at the same commit printed a first-cycle swing of 0.785853 V (-0.016%) and
a decay of 2.3976% against 2.4216%. The 0.024 points between them are the loading of the
branch: the free ring runs at 32.95 kHz, where the loaded Q, sqrt(Lx/C_eq)/Rx, is 5049
rather than 4998, and 100(1 - exp(-39 pi/5049)) is 2.397%.

Fault
-----

``model_parallel`` (``tests/faults/model_parallel.patch``) reads Co1 || Co2 in C_L as the
parallel sum. ``make model-check`` then prints a miss at every point, from -14.7% on V_OSC
at 1 kOhm to +826% on E_SUP, and ``FAIL model against ngspice``.
