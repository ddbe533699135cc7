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
     - takes the 1 uA bias down to about 50 nA. M4 is 0.75 um wide against M3's 20 um, which
       gives 51 nA at tt once M4's higher drain voltage is counted.
   * - PMOS mirror
     - M5 and M6 (input), M9 and M8 (output to v_detec), M7 (output to V_B)
     - self-cascode mirror. The long units M5, M7 and M9 have their sources on VDD, the wide
       units M6 and M8 act as cascodes, so M9 keeps its current with v_detec within about
       0.3 V of VDD. M5, M8 and M9 are two units each, M7 is one.
   * - gate bias
     - M10R, R_B
     - M7 drives I_B, about half of I_M9, through R_B (four rhigh segments, about 300 kOhm)
       into the diode-connected replica M10R, so V_B = V_GS,rep + I_B R_B.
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

Sizes are hand-set in ``specs/detector_sizes.toml`` until the sizing equations replace them.

Gate bias and the off state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica sets how far V_B sits below M10's threshold. With both devices in weak
inversion, M10's current with S at ground is

    I_off = I_B * (S_10 / S_rep) * exp(I_B * R_B / (n * U_T))

where S is W/L. The ratio to I_M9 therefore does not depend on the corner to first order, and
the replica is 167 times as wide as M10 at the same length. R_B adds about 9 mV at tt. The
same V_B puts M10 well into strong inversion once its source follows Lx to the clamp
voltage, since its gate-source voltage then grows by the clamp depth and the forward-biased
source junction lowers its threshold.

Balance
~~~~~~~

Over one period,

    I_M9 * T_sw = <I_M10,clamp> * t_u + I_M10,on * (t_window - t_u - t_q2)

The first term is M10's charge while Lx sits at the clamp voltage, the second its charge for
the rest of the window while Q2 conducts and Lx sits at -i_L R_on. The sizing equations of the
next part write this balance from the device tables.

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

The rows of ``signoff/deadtime.toml`` hold these figures to the design's targets at every
locked corner, on the extracted detector.

The extracted netlist leaves each rhigh body floating, and without help its operating point
needs ngspice's transient fallback. The bench therefore puts a 1 TOhm shunt on every node. It
carries under 4 pA, against an off-state current of about 0.2 nA.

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
   * - tt
     - 0.1 A
     - -0.716 V
     - 5.48 ns
     - 50.8 nA
     - 0.33 %
     - 0.10 %
     - 59.3 ns
     - 99.9 %
     - 4.02 V
   * - tt
     - 0.6 A
     - -0.961 V
     - 3.20 ns
     - 50.8 nA
     - 0.34 %
     - 1.02 %
     - 59.3 ns
     - 99.7 %
     - 4.26 V
   * - ss_hot
     - 0.1 A
     - -0.701 V
     - 10.59 ns
     - 46.1 nA
     - 0.33 %
     - 0.03 %
     - 61.3 ns
     - 99.7 %
     - 3.67 V
   * - ss_hot
     - 0.6 A
     - -0.920 V
     - 7.63 ns
     - 46.1 nA
     - 0.33 %
     - 1.09 %
     - 61.3 ns
     - 99.8 %
     - 3.89 V
   * - ff_cold
     - 0.1 A
     - -0.665 V
     - 4.60 ns
     - 57.9 nA
     - 0.36 %
     - 0.30 %
     - 57.3 ns
     - 99.7 %
     - 4.30 V
   * - ff_cold
     - 0.6 A
     - -0.929 V
     - 2.20 ns
     - 57.9 nA
     - 0.36 %
     - 0.82 %
     - 57.3 ns
     - 100.0 %
     - 4.56 V

Every row meets its target but one. M11 and M12 take their gates from VDD, so during the
undershoot their gate-source voltage is VDD plus the clamp depth, up to 4.56 V at ff_cold and
0.6 A. That is above the 3.63 V top of the supply range that the thick oxide serves, and the row
detector_switch_stress stays on the pending list. We plan a reduced gate rail for the switch
with the bias block, which can bias it.

The cell draws 1.85 uA from VDD at tt with the 1 uA bias included, 2.26 uA at ff_cold.

Layout
------

The detector is drawn by ``layout/detector.py`` from the SG13_dev PCells. It is 53.7 um by
42.7 um, 2293 um2, and its extracted netlist holds 64 devices, one for each finger and
resistor segment and four shorted dummies.

- M10 to M13 sit in the subcell ``detector_input`` inside a closed ptap guard ring 1.2 um wide
  on VSS, because Lx drives their diffusions below the substrate and injects carriers that
  v_detec must not collect.
- The PMOS mirror is common-centroid with a dummy at each end. The long units stand in a
  column in the order dummy, M5, M9, M7, M9, M5, dummy, and the cascodes in a row in the order
  dummy, M6, M8, M8, M6, dummy. The dummies have gate, source and drain on VDD.
- C_detec covers most of the cell. Its bottom plate on Metal5 is VDD, which shields the
  circuit below from the top plate on TopMetal1.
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
