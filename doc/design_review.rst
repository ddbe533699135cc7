Design review table
===================

This table keeps every finding of the architecture's review ("Design review of the
architecture") and of the second review of the plan, with the test or run that covers it. A
finding whose covering test belongs to a later part is marked open, with the part named.

Findings of the architecture's review
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - GN reached the Q1 NOR through one inverter, so GP stayed high after the PWM rising edge
       and Lx never rose.
     - critical
     - GN_sense is GN through two inverters, the first skewed to trip near V_TN.
     - open, gate drive: a gate_drive bench that checks the order of GP and GN at both edges
   * - O2
     - The latch set input came from C_cap through an odd number of inversions, so the delay no
       longer depended on v_pd.
     - critical
     - S is C_cap through Inv2 and Inv3, R is PWM, v_ctrl is Q through Inv4.
     - open, delay generator: a delay bench that sweeps v_pd
   * - O3
     - The tables had no body-bias axis, so M10 carried 18 % to 33 % more than a lookup gave.
     - major
     - V_SB axis from -1.5 V to +1.5 V, lookups at the real terminal voltages, drain current in
       the balance.
     - ``tests/test_lookup.py``: M10 at V_G = 0.5 V with its source 1 V below its body against
       an ngspice operating point (within 1 %, and over 10 % off at zero body bias), and the
       balance rows of ``azuvane compare --schematic`` at tt
   * - O4
     - The balance left out M10's charge for the rest of the window while Q2 conducts.
     - major
     - A second term in the balance, held below 10 % of I_M9 T_sw at every corner by the
       placement of V_B.
     - the detector bench on the extracted detector at the three locked corners, rows
       detector_balance (undershoot followed by -i_L R_on) and detector_tail_share (below 10 %)
   * - O5, L5
     - ``compare`` needed signoff's report before ``signoff run`` had written it.
     - major
     - ``compare --schematic`` needs no report, and ``compare`` runs after ``signoff run``.
     - ``azuvane compare --schematic`` reads no report and serves ``make`` and the balance-factor
       fault (``tests/test_compare.py``, ``tests/test_balance_fault.py``). Open, extracted
       compare: pytest cases for a missing, garbled and stale report
   * - L1, B2
     - A 5 mm Q2 at ss_hot and 0.635 A never brought Lx back above -0.3 V.
     - major
     - A hard sizer limit on the drop across Q2 at the ss_hot peak, so Q2 is about 10 mm.
     - open, power stage: the loop bench at ss_hot and 0.6 A and a sizer test just past 0.2 V.
       The detector bench already takes its Lx levels from a 10 mm Q2.
   * - L2
     - Shorting a filter capacitor that returns to VDD gives more attenuation, so
       filter_attenuation could not catch it.
     - major
     - The fault is declared against spec:dead_time, and the loop bench prints the off-time for
       a cycle with no GN edge.
     - open, deadtime_core: the filter-capacitor fault entry
   * - L3
     - M13 grounded the middle of a T-switch, so M10's source floated outside the window.
     - major
     - M13 grounds M10's source node S, and the off-state check is made with S at ground.
     - the detector bench, row detector_off_state (M10's drain current with S at ground below
       1 % of I_M9 at every locked corner). Open, deadtime_core: the M10 bias fault entry on
       the patched detector bench.
   * - L4
     - k' was fitted at the bias of the evaluation, so dropping the 1/2 changed nothing.
     - major
     - A separate fit over a span of V_GS, the 1/2 in the balance equation, the fit check as a
       compare row.
     - ``tests/test_balance_fault.py`` plants ``tests/faults/balance_factor.patch`` in a copy
       and expects MISS and exit 1, and the faults check of ``signoff run`` holds the same
       fault. ``tests/test_sizing.py`` holds the balance against a hand calculation.
   * - B1
     - Starting from v_pd at VDD took 23 us to 51 us with the dead time near 0 ns.
     - critical
     - A power-on preset to a replica level for a delay of about 30 ns.
     - open, bias and loop: the loop bench at every corner and the cycle model in compare
   * - B3
     - An idle PSP103 device costs nearly as much as a switching one, so the CI budget was too
       low.
     - major
     - Benches from the regulated state, one thread a run, ``minutes`` per bench, merged fingers
       if needed.
     - ``.ci/run`` prints the time of each stage. Open, deadtime_core: the measured loop run.
   * - B4
     - With I_M9 at 1 uA, C_detec needed 22 pF to 127 pF.
     - major
     - I_M9 at about 50 nA through a 1:20 mirror.
     - the detector bench, row detector_mirror_current. Open, deadtime_core: the area row and
       the sizer's area prediction.
   * - B5
     - Two sections at 180 kHz give 30.06 dB, not 33 dB.
     - minor
     - fc at most 151 kHz at ff_cold.
     - open, averaging filter: filter_ac at every corner and the sizer's attenuation row

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The power-on preset ends about 2 us after the supply ramp. If PWM stays low for longer,
       the window never opens and M9 charges C_detec to the rail before the first pulse.
     - critical
     - The preset holds until PWM falling edges arrive and is armed again when PWM stops. The
       loop bench adds a start whose PWM begins 100 us after the ramp.
     - open, bias and loop. A detector run with PWM held low (below) shows the rise.
   * - R2
     - At a load step from 0.6 A to 0.1 A the real L-C current turns negative, Lx stays high at
       the falling edges, and M9 winds v_detec up. The bench's triangular source never reverses.
     - major
     - load_step drives the inductor current of the real L-C response, and v_detec is clamped
       at a replica level that keeps the dead time below 20 ns.
     - open, bias and loop. An averaged L-C run (below) shows the reversal.
   * - R3
     - The line_step rows are judged at one load, although the regulated dead time depends on
       load.
     - major
     - line_step runs at 0.1 A and 0.6 A in one bench and prints the least gap, least dead time
       and greatest dead time of both.
     - open, loop. The detector bench shows the load dependence of the balance.
   * - R4
     - C_detec had no stated return. Returned to ground, v_detec stays put when VDD steps, and
       the starving PMOS gains the whole step as gate drive.
     - major
     - C_detec returns to VDD, like the filter capacitors.
     - the detector bench, row detector_supply_follow, at the three locked corners

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The window drives the gates of M11 and M12 from VDD. During the undershoot their source
       sits at the clamp voltage, so their gate-source voltage reaches VDD plus the clamp depth,
       4.56 V at ff_cold and 0.6 A, above the 3.63 V top of the supply range.
     - major
     - A reduced gate rail for the switch, planned with the bias block.
     - the detector bench, row detector_switch_stress, which misses at every locked corner and
       stays on the pending list
   * - P2
     - The Lx fall of about 4 V reached V_B through M10's gate capacitance, and R_B kept the
       replica's capacitance off V_B. On the schematic at tt V_B fell from 0.37 V to 0.07 V
       during the undershoot, and the balance came out 60 % longer than the static balance.
     - major
     - C_B, a MIM from V_B to VSS, sized by the sizer for a 20 mV step.
     - the balance rows of ``azuvane compare --schematic`` at tt, which the static balance
       meets within 15 %
   * - P3
     - During the undershoot every diffusion on S and on the switch's middle node conducts from
       the body, and M13 conducts backwards with its gate at 0 V. The switch then carries
       several times M10's current, and S sits about 0.1 V above Lx.
     - minor
     - The sizer solves both nodes with the channel and junction currents from the tables.
       Sizing the switch for its drop comes with the bias block.
     - ``tests/test_sizing.py`` (M10's current and S at Lx = -0.9 V), and the balance rows of
       ``azuvane compare --schematic``

Runs behind the second review
-----------------------------

We ran the shortest simulation that shows each case. ``make review`` runs the first two.

- R1. The detector's schematic at tt with PWM held low and Lx at VDD: v_detec rose from 2.3 V to
  3.2 V in 36 us and sat at the rail from 50 us on (``benches/review/idle_pwm.sp``).
- R2. An averaged model of the power stage at a fixed duty of 1.8 V / 3.3 V, with 0.35 Ohm,
  10 uH and 10 uF, took the mean inductor current down to -0.105 A after a step from 0.6 A to
  0.1 A. With the 82 mA ripple, the peak current stayed negative from 22 us to 38 us after the
  step (``benches/review/load_step_lc.sp``). The case held, with a smaller swing than the
  review's estimate.
- R3. The sign-off run on the extracted detector gave a balance of 5.48 ns at 0.1 A and 3.20 ns
  at 0.6 A at tt, so a line step judged at one load misses the other end.
- R4. The detector bench on the schematic at tt and 0.1 A gave v_detec 100.2 % of the VDD step
  with C_detec returned to VDD, and 0.6 % with the generated netlist changed by hand to return
  C_detec to VSS. The sign-off run on the extracted detector gives 99.7 % to 100.0 % at the
  three corners.
