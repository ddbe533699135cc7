Design note
===========

The dead-time controller regulates the dead time of the Lx falling edge by watching the
undershoot on Lx. This note covers the parts built so far. The first is the undershoot
detector with its on-off switch, which sets the regulated undershoot time by a charge balance
on C_detec.

Detector
--------

M9 charges C_detec with a mirrored bias current of about 50 nA for the whole period. During
the undershoot M10, a common-gate NMOS with its gate at V_B below threshold, discharges
C_detec through the on-off switch. The loop settles where the two charges cancel, so the
undershoot time at which v_detec neither rises nor falls over a period is the regulated
undershoot time.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - VDD
     - supply
     - core supply, 2.97 V to 3.63 V, and the return of C_detec
   * - VSS
     - supply
     - ground, the body of every NMOS and the guard ring
   * - IBIAS
     - input
     - bias current of 1 uA flowing into the cell, from a test source until the bias block exists
   * - PWM
     - input
     - the converter's PWM, high while Q1 conducts
   * - LX
     - input
     - the switch node
   * - VDETEC
     - output
     - v_detec, the integrator node

Circuit
~~~~~~~

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - role
   * - NMOS mirror
     - M3 (diode on IBIAS), M4
     - takes the 1 uA bias down to about 50 nA. The sizer sets M4's width against M3's 20 um
       with M4's real drain voltage counted.
   * - PMOS mirror
     - M5 and M6 (input), M9 and M8 (output to v_detec), M7 (output to V_B)
     - self-cascode mirror. The long units M5, M7 and M9 have their sources on VDD, the wide
       units M6 and M8 act as cascodes, so M9 keeps its current with v_detec within about
       0.3 V of VDD. M5, M8 and M9 are two units each, M7 is one.
   * - gate bias
     - M10R, R_B, C_B
     - M7 drives I_B, about half of I_M9, through R_B (four rhigh segments, about 300 kOhm)
       into the diode-connected replica M10R, so V_B = V_GS,rep + I_B R_B. C_B, a MIM from V_B
       to VSS, holds V_B while the Lx edges pull at M10's gate.
   * - detector
     - M10, C_detec
     - M10 discharges C_detec while Lx is below ground. C_detec is a 2 pF MIM returned to VDD.
   * - on-off switch
     - M11, M12, M13
     - M11 and M12 in series connect Lx to M10's source node S during the window. M13 holds S
       at ground outside it.
   * - window one-shot
     - inverter, starved inverter with delay_cap, expiry inverter, NOR, output inverter
     - opens the switch at the PWM falling edge for about 60 ns. The starved inverter's
       pull-down mirrors IBIAS, so the window follows the bias current.

The sizer sets M4, M10, the replica M10R, C_B, C_detec and delay_cap. The mirror units, R_B,
the switch and the one-shot's logic are fixed choices held in the sizer's table of hand-chosen
devices.

Window
~~~~~~

The PWM falling edge opens the window at once through the NOR. The starved inverter then
discharges delay_cap at the mirrored bias current, and the window closes when the expiry
inverter trips. A PWM rising edge recharges delay_cap through the unstarved PMOS while the NOR
holds the window shut, so Lx at the rising edge is never seen. The expiry inverter is long and
narrow so that its input's slow ramp draws little current.

Outside the window Lx still dips below ground at the rising edge. M11 and M12 then conduct
weakly with their gates at 0 V, and M13 holds S within a few tens of millivolts of ground.

Supply steps
~~~~~~~~~~~~

C_detec returns to VDD, as the filter capacitors will. A step on VDD then carries v_detec with
it, so the starving PMOS sees no change in gate drive. Returned to ground, C_detec would hold
v_detec still, and M9 would need 0.33 V * C_detec / I_M9, about 13 us for our 2 pF, to correct a
10 % step (second plan review, case R4).

Sizing
------

``azuvane size`` reads the operating point (``specs/operating_point.toml``) and the detector's
targets (``specs/detector.toml``), looks every device up in the ngspice tables at its real
terminal voltages, and writes ``build/sizing/sizes.json`` and ``build/sizing/predicted.json``.
The generator and the layout read the sizes from there. The symbols below are those of
``azuvane/sizing/detector.py``.

Device tables
~~~~~~~~~~~~~

``azuvane tables`` sweeps sg13_hv_nmos and sg13_hv_pmos at each locked corner and temperature.
Each run has its own folder, the kit's ``.spiceinit`` and one thread.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - vgs
     - 0 V to 2 V by 50 mV, then to 4.8 V by 100 mV
   * - vds
     - 0 V to 4.8 V in 23 steps, 25 mV apart near 0 V
   * - vsb
     - -1.5 V to 0.5 V by 100 mV, then 0.75 V, 1 V and 1.5 V
   * - length
     - 0.45, 0.5, 1, 2, 4 and 8 um
   * - finger width
     - 0.3, 1, 3 and 10 um

The tables hold the drain terminal current ``id``, the channel current ``ich`` (PSP's ids,
without the junctions), gm, gds, cgg, the drain junction capacitance ``cjd`` and V_T, all per
um of width. The PMOS is tabled in magnitudes. A second table holds the drain current with
the gate and body at the source for V_DS from -2 V to 0 V, which is Q2's clamp with its gate
off, for one finger and for fingers that share a drain. The passives hold rhigh's resistance
and the MIM's capacitance at the corner's ``res`` and ``cap`` sections. The lookup
interpolates four points an axis, in asinh of the current along vgs, vsb, length and width and
in plain current along vds. The tables need abstol at 1e-18 A, since the default of 1 pA left
weak-inversion currents up to 40 % off.

Mirror
~~~~~~

``vgs3`` is M3's gate voltage at ``bias_na``. ``i_m4`` is M4's drain current at ``vgs3`` with
its drain on ``gate``, the PMOS gate that the self-cascode M5 and M6 need to pass ``i_m4``.
``i_m9`` is the current of M9 under its cascode M8, with M8's drain on v_detec, held 1 V below
VDD as in the bench. The sizer scales M4 until ``i_m9`` is 50 nA at tt.

Gate bias and the off state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

    vb = V_GS,rep(i_b) + i_b * r_b

``i_b`` is M7's current at its real drain voltage, ``r_b`` the four rhigh segments at the
corner. M10's current with S at ground is ``off_a``, its drain current at V_GS = ``vb`` and
V_SB = 0, and ``m10_off_pct = 100 * off_a / i_m9``. With both devices in weak inversion

    off_a = i_b * (S_10 / S_rep) * exp(i_b * r_b / (n * U_T))

so the share does not depend much on the corner. The sizer widens the replica until the worst
locked corner sits at 0.5 %, half the 1 % limit. The same ``vb`` puts M10 well into strong
inversion once its source follows Lx to the clamp, since its gate-source voltage grows by the
clamp depth and the forward-biased source junction lowers its threshold.

Lx levels
~~~~~~~~~

    i_peak = iload + (VDD - V_out) * D * T_sw / (2 * L),   D = V_out / VDD

``vclamp`` is the drain voltage at which Q2, off, carries ``-i_peak`` in the junction table.
``vtail = -i_peak / gds``, with gds of Q2 at V_GS = VDD and V_DS = 0, where the device is
symmetric and may be taken either way round. Until the power stage is sized, Q2 is 1000
single-finger devices of 10 um, as in the bench.

M10 at its real terminals
~~~~~~~~~~~~~~~~~~~~~~~~~

During the undershoot M10's source node S and the node between M12 and M11 sit below ground.
Every diffusion on them conducts from the body, and M13 conducts backwards with its gate at
0 V, so the switch carries several times M10's current. ``m10_current`` solves Kirchhoff's law
at both nodes with the channel currents ``ich`` of M11 and M12 at their real gate, drain and
body voltages, the junction currents from the tables at V_DS = 0, M13's current from the
junction table and M10's drain current. At tt, with Lx at -0.9 V, S sits 0.10 V above Lx. The
balance uses M10's drain current, not its source current.

Fit of k' and V_T
~~~~~~~~~~~~~~~~~

``fit_square_law`` fits the root of M10's drain current over ``fit_span_v`` (0.3 V) of V_GS
around the clamp point, at the real body bias and drain voltage, so that

    I = (1/2) * k_prime * (W/L) * (V_GS - vt)^2

The fit check of ``compare`` holds the fitted law against the table at the clamp point.

Balance
~~~~~~~

``undershoot_time`` solves the balance over one period

    i_m9 * T_sw = (1/2) * k_prime * (W/L) * (vgs_clamp - vt)^2 * t_u
                  + tail_a * (open_s - t_u) + edge_c

for the undershoot time t_u. The first term is the clamp, in the square law with the 1/2
written in the balance itself. ``tail_a`` is M10's current with Lx at ``vtail`` while Q2
conducts, and ``open_s = t_window - t_q2 - 2 * t_edge`` is the time that the window stays open
outside the undershoot and its edges. ``edge_c`` is M10's charge on the two 1 ns Lx ramps of
the bench, summed from ``m10_current`` at nine levels on each. The tail share is

    tail_share_pct = 100 * (tail_a - off_a) * t_window / (i_m9 * T_sw)

and the sizer holds it below 10 % at every locked corner. M10's width centres t_u over every
locked corner and load between 2 ns and 15 ns on a log scale, the bounds of the
detector_balance row.

V_B hold
~~~~~~~~

The Lx fall of about 4 V reaches V_B through M10's gate capacitance. R_B keeps the replica's
capacitance off V_B, so without C_B the step came through almost whole. A run of the detector
bench on the schematic at tt and 0.1 A, with the hand-set sizes of the first detector and no C_B,
showed V_B falling from 0.37 V to 0.07 V and recovering over tens of nanoseconds, and a balance
60 % longer than the static balance.

    C_B = cgg_M10 * (VDD - vclamp) / vb_kick

with ``vb_kick`` at 20 mV. That puts C_B near 0.6 pF.

Window and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~

    t_window = (C_node * VDD - (C_node + C_tail) * V_trip) / I_sink

``C_node`` is delay_cap with the expiry inverter's gates and the drains on the delay node,
``C_tail`` the node between delay_n and delay_source, which rests at 0 V and takes its share
of the charge as the window opens. ``I_sink`` is delay_source's current at ``vgs3``, and
``V_trip`` the expiry inverter's switching point from the tables. The sizer sets delay_cap for
60 ns at tt.

The cell's VDD current is the bias, ``i_m4``, ``i_m9`` and ``i_b``, plus the charge drawn each
period: the delay node's recharge, the expiry inverter's and the logic's current while the
delay node falls, the logic's own nodes, and the charge that the NOR gives M11 and M12 when Lx
pulls their channels to the clamp.

Open-loop bench
---------------

The detector bench drives PWM at 1 MHz with a duty of 1.8 V / VDD and drives Lx with the
undershoot of a falling edge. Lx falls 3 ns after the PWM falling edge, sits at the clamp
voltage for the undershoot time, then at -i_L R_on until the PWM rising edge, dips to the
clamp voltage for a 10 ns rising-edge dead time and returns to VDD. The clamp and tail levels
come from a 10 mm Q2 (sg13_hv_nmos, L = 0.45 um) in the bench, off for the clamp and on for the
tail, carrying the peak inductor current of the falling edge at 0.1 A and at 0.6 A. They follow
the corner.

A source holds v_detec 1 V below VDD through a switch, so the net charge into it over one
period measures the balance. The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - balance_ns
     - secant search on the undershoot time, from two runs at 3 ns and 12 ns and two more
   * - m9_na
     - mean held current in the window with Lx high, which turns M10 hard off
   * - m10_off_na, m10_off_pct
     - held current with Lx high less held current with Lx at ground, both in the window. Both
       runs carry the same disturbance of the mirror by the one-shot, so the difference is M10's
       drain current with S at ground.
   * - tail_share_pct
     - charge taken with Lx at the tail level for the whole window, as a share of I_M9 T_sw.
       This is an upper bound of the second term of the balance.
   * - window_ns
     - the window's width at VDD / 2
   * - supply_follow_pct
     - change of v_detec across a 10 % VDD step in 1 us, as a share of the step, with v_detec
       running free at the balance and the drift of the period before taken out
   * - idd_ua
     - mean VDD current of the cell, the 1 uA bias included
   * - vclamp_v, vtail_v
     - the clamp and tail levels of Lx, from the Q2 stand-in at the operating point
   * - switch_vgs_max_v
     - the greatest gate-source voltage of M11 over the period with the undershoot at the
       balance

Every figure is printed as a plain ``name = number`` line, which both ``signoff run`` and the
tool's own runner read.

The rows of ``signoff/deadtime.toml`` hold these figures to the design's targets at every
locked corner, on the extracted detector.

The extracted netlist leaves each rhigh body floating, and without help its operating point
needs ngspice's transient fallback. The bench therefore puts a 1 TOhm shunt on every node. It
carries under 4 pA, against an off-state current of about 0.2 nA.

Predicted against ngspice
-------------------------

``azuvane compare --schematic`` runs the detector bench at tt on the schematic netlist, once for
each load, and prints each figure that the sizer predicts beside its ngspice figure. A row
misses when the two differ by more than 15 %. The fit check compares the fitted square law with
the table at M10's clamp point. The command exits 1 on a miss that ``signoff/pending`` does not
list by its exact row name (``azuvane:predict:detector.balance_ns@0.1A``, say), and also when a
listed row is met or names no row. It reads no sign-off report, so the extracted column is not
run. ``make`` runs it.

These rows come from ``make`` at the commit that adds this section.

.. list-table::
   :header-rows: 1

   * - figure
     - 0.1 A predicted
     - 0.1 A ngspice
     - 0.6 A predicted
     - 0.6 A ngspice
   * - balance_ns
     - 6.33
     - 6.56
     - 3.57
     - 3.82
   * - m9_na
     - 50.09
     - 51.14
     - 50.09
     - 51.14
   * - m10_off_pct
     - 0.480
     - 0.516
     - 0.480
     - 0.517
   * - tail_share_pct
     - 0.033
     - 0.034
     - 0.85
     - 0.86
   * - window_ns
     - 60.1
     - 60.6
     - 60.1
     - 60.6
   * - vclamp_v
     - -0.717
     - -0.716
     - -0.991
     - -0.961
   * - vtail_v
     - -0.0197
     - -0.0196
     - -0.0894
     - -0.0889
   * - switch_vgs_max_v
     - 4.02
     - 4.02
     - 4.29
     - 4.26
   * - idd_ua
     - 1.49
     - 1.71
     - 1.50
     - 1.71
   * - supply_follow_pct
     - 100.0
     - 100.2
     - 100.0
     - 100.3
   * - fit check, uA
     - 7.49
     - 7.49
     - 12.28
     - 12.28

Every row is within 15 %. The supply current is the loosest at -13 %. The sizer counts the
one-shot's logic at its static transfer points while the delay node falls. A run of the bench
at tt and 0.1 A with the source of each logic PMOS on its own 0 V ammeter showed the NOR
drawing 174 fC a period, more than that model gives.

The balance-factor fault drops the 1/2 from the balance equation (``tests/faults/
balance_factor.patch``). It leaves the fit alone, so the fit check stays OK while the predicted
balance falls to about half the ngspice figure and both balance rows miss. A pytest plants it in
a copy, and so does the faults check of ``signoff run``.

Results
~~~~~~~

These figures come from ``signoff run signoff/deadtime.toml`` on the extracted detector (RC
parasitics), at the commit that adds this note.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - clamp
     - balance
     - I_M9
     - M10 off
     - tail share
     - window
     - supply follow
     - M11 V_GS
     - VDD current
   * - tt
     - 0.1 A
     - -0.716 V
     - 6.59 ns
     - 51.1 nA
     - 0.59 %
     - 0.05 %
     - 74.6 ns
     - 99.9 %
     - 4.02 V
     - 1.92 uA
   * - tt
     - 0.6 A
     - -0.961 V
     - 3.84 ns
     - 51.1 nA
     - 0.59 %
     - 1.15 %
     - 74.6 ns
     - 99.8 %
     - 4.26 V
     - 1.92 uA
   * - ss_hot
     - 0.1 A
     - -0.701 V
     - 14.16 ns
     - 46.6 nA
     - 0.53 %
     - 0.05 %
     - 77.1 ns
     - 99.8 %
     - 3.67 V
     - 1.68 uA
   * - ss_hot
     - 0.6 A
     - -0.920 V
     - 9.96 ns
     - 46.6 nA
     - 0.53 %
     - 1.65 %
     - 77.1 ns
     - 99.7 %
     - 3.89 V
     - 1.67 uA
   * - ff_cold
     - 0.1 A
     - -0.665 V
     - 4.93 ns
     - 58.3 nA
     - 0.67 %
     - 0.18 %
     - 71.9 ns
     - 99.7 %
     - 4.30 V
     - 2.35 uA
   * - ff_cold
     - 0.6 A
     - -0.929 V
     - 2.43 ns
     - 58.3 nA
     - 0.67 %
     - 1.04 %
     - 71.9 ns
     - 100.0 %
     - 4.56 V
     - 2.35 uA

Every row meets its target but one. M11 and M12 take their gates from VDD, so during the
undershoot their gate-source voltage is VDD plus the clamp depth, up to 4.56 V at ff_cold and
0.6 A. That is above the 3.63 V top of the supply range that the thick oxide serves, and the row
detector_switch_stress stays on the pending list. We plan a reduced gate rail for the switch
with the bias block, which can bias it.

Extraction lengthens the window by about a quarter (60.1 ns predicted, 74.6 ns extracted at tt),
since the wiring adds to the delay node. The balance at ss_hot and 0.1 A, 14.16 ns, is the
closest to its bound of 15 ns.

Layout
------

The detector is drawn by ``layout/detector.py`` from the SG13_dev PCells and the sizes in
``build/sizing/sizes.json``. At the sizes of this commit it is 70.5 um by 39.3 um, 2768 um2, and
its extracted netlist holds 65 devices, one for each finger and resistor segment and the
shorted dummies.

- M10 to M13 sit in the subcell ``detector_input`` inside a closed ptap guard ring 1.2 um wide
  on VSS, because Lx drives their diffusions below the substrate and injects carriers that
  v_detec must not collect.
- The PMOS mirror is common-centroid with a dummy at each end. The long units stand in a
  column in the order dummy, M5, M9, M7, M9, M5, dummy, and the cascodes in a row in the order
  dummy, M6, M8, M8, M6, dummy. The dummies have gate, source and drain on VDD.
- C_detec covers most of the cell. Its bottom plate on Metal5 is VDD, which shields the
  circuit below from the top plate on TopMetal1.
- C_B stands in a column at the left of the cell, its Metal5 bottom plate on VSS and its top
  plate on V_B, well away from the Lx wiring.
- Every port is labelled on metal in the top cell.

Extraction cannot see the ring, so ``rules/guard_ring.py`` checks it on the GDS. It fails
unless a ring of p+ diffusion outside NWell, at least 1 um wide, encloses every active shape of
``detector_input`` and connects through contacts and metal to a VSS label.

Rules for parts not built yet
-----------------------------

The second plan review found three cases in parts that come later. Their rules are set here.

- The power-on preset holds v_detec and the filter nodes until PWM falling edges arrive, and it
  is armed again when PWM stops. The loop bench adds a start whose PWM begins 100 us after the
  supply ramp (case R1).
- The load_step bench drives the inductor current of the real L-C response, which reverses
  after a step from 0.6 A to 0.1 A. v_detec is clamped at a replica level that keeps the dead
  time below 20 ns, and the preset sets that level (case R2).
- The line_step bench runs at 0.1 A and 0.6 A in one run and prints the least gap, the least
  dead time and the greatest dead time of both (case R3).
