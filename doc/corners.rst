Open-loop benches at the PVT points
===================================

``make corners`` writes this file through ``azuvane corners``, and it must not be edited by hand.

We ran the open-loop benches of the signed-off cells, detector, bias and delay, on the extracted
cells at 27 points. Each of the processes tt, ss and ff ran at 2.97 V, 3.3 V and 3.63 V and at -40
C, 27 C and 125 C. This report comes from the first command below at commit ``852b97b``, and that
command ran the second.

.. code-block:: sh

   azuvane corners --config signoff/deadtime.toml -j 6 --out build/corners --report doc/corners.rst --pending signoff/pending
   signoff sim signoff/deadtime.toml detector bias delay --corner tt,ss_hot,ff_cold --at temp=-40,27,125 --at vdd=2.97,3.3,3.63 -j 6 --out build/corners/sim

Points
------

- The tt points run on corner tt, with res typ and cap typ.
- The ss points run on corner ss_hot, with res wcs and cap wcs.
- The ff points run on corner ff_cold, with res bcs and cap bcs.
- A point is named PROCESS@TEMPERATURE@SUPPLY, and a locked corner carries its name in brackets. The
  locked corners are tt@27C@3.3V (tt), ss@125C@2.97V (ss_hot), ff@-40C@3.63V (ff_cold),
  ss@-40C@3.63V (ss_cold) and ff@125C@2.97V (ff_hot).
- The worst point of a row with a lower bound alone has the least figure, and of a row with an upper
  bound alone the greatest. For a two-sided row it is the point closest to either bound, or furthest
  outside one, by the margin in the row's unit.
- Rows swept over iload take the worst case at each point, and their figure names it.
- delay_shortest names ff_cold and is judged at ff@-40C@3.63V (ff_cold) alone.
- We leave the mismatch bench out, since detector_mirror_matching is judged at tt over mismatch
  samples and not corner by corner.
- We leave out the 18 rows whose figures come from loop, mc, spread, filter_ac, deadtime_core,
  load_step and line_step, none of them an open-loop bench of these cells.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - worst point
     - worst figure
     - held
   * - detector_balance
     - 2 to 15 ns
     - ss@-40C@3.63V (ss_cold)
     - 2.83739 ns at iload=0.6
     - at all 27
   * - detector_off_state
     - at most 1 %
     - tt@-40C@2.97V
     - 0.770576 % at iload=0.6
     - at all 27
   * - detector_tail_share
     - at most 10 %
     - ss@-40C@3.63V (ss_cold)
     - 1.52198 % at iload=0.6
     - at all 27
   * - detector_window
     - 40 to 100 ns
     - ss@125C@3.63V
     - 104.089 ns at iload=0.1
     - missed at 1 of 27
   * - detector_mirror_current
     - 40 to 80 nA
     - ss@125C@2.97V (ss_hot)
     - 42.1871 nA at iload=0.6
     - at all 27
   * - detector_supply_follow
     - 90 to 110 %
     - ff@27C@3.3V
     - 99.7179 % at iload=0.6
     - at all 27
   * - detector_switch_stress
     - at most 3.63 V
     - ff@125C@3.63V
     - 3.52865 V at iload=0.1
     - at all 27
   * - detector_rail_dip
     - at most 10 %
     - ff@125C@3.63V
     - 6.98706 % at iload=0.6
     - at all 27
   * - bias_reference
     - 800 to 1300 nA
     - ff@-40C@3.63V (ff_cold)
     - 1273.85 nA
     - at all 27
   * - bias_line
     - at most 10 %
     - ff@-40C@2.97V
     - 3.28297 %
     - at all 27
   * - bias_switch_rail
     - 1.9 to 2.3 V
     - ff@125C@2.97V (ff_hot)
     - 1.83026 V
     - missed at 3 of 27
   * - bias_off_level
     - at least 1 V
     - ff@125C@2.97V (ff_hot)
     - 1.0987 V
     - at all 27
   * - bias_startup_fast
     - at most 5 us
     - ss@125C@2.97V (ss_hot)
     - 0.727919 us
     - at all 27
   * - bias_startup_slow
     - at most 105 us
     - ss@-40C@2.97V
     - 43.6801 us
     - at all 27
   * - delay_shortest
     - at most 2 ns
     - ff@-40C@3.63V (ff_cold)
     - 1.046 ns
     - at its one point
   * - delay_regulated
     - 2 to 15 ns
     - ff@-40C@2.97V
     - 4.194 ns
     - at all 27
   * - delay_longest
     - at most 0
     - ff@125C@2.97V (ff_hot)
     - 3
     - missed at 3 of 27
   * - delay_monotonic
     - at least 0.1 ns
     - ff@125C@2.97V (ff_hot)
     - 0.748 ns
     - at all 27
   * - delay_gain
     - 2 to 10 /V
     - ff@125C@2.97V (ff_hot)
     - 2.33152 /V
     - at all 27
   * - delay_reset
     - at most 5 ns
     - ss@125C@2.97V (ss_hot)
     - 2.60309 ns
     - at all 27
   * - delay_hold
     - at most 10 %
     - ff@125C@3.63V
     - 0.00804576 %
     - at all 27
   * - delay_supply
     - at most 2 uA
     - ss@-40C@3.63V (ss_cold)
     - 0.894111 uA
     - at all 27

Misses outside the locked corners
---------------------------------

Each of these stands in ``signoff/pending`` as ``azuvane:crossing:ROW@POINT``.

.. list-table::
   :header-rows: 1

   * - row
     - point
     - figure
     - against
   * - detector_window
     - ss@125C@3.63V
     - 104.089 ns at iload=0.1
     - above 100 ns
   * - bias_switch_rail
     - ff@125C@3.3V
     - 1.83062 V
     - below 1.9 V
   * - bias_switch_rail
     - ff@125C@3.63V
     - 1.83107 V
     - below 1.9 V
   * - delay_longest
     - ff@125C@3.3V
     - 3
     - above 0
   * - delay_longest
     - ff@125C@3.63V
     - 3
     - above 0

Misses at the locked corners
----------------------------

``signoff run`` judges these, so they take no crossing row.

.. list-table::
   :header-rows: 1

   * - row
     - point
     - figure
     - against
   * - bias_switch_rail
     - ff@125C@2.97V (ff_hot)
     - 1.83026 V
     - below 1.9 V
   * - delay_longest
     - ff@125C@2.97V (ff_hot)
     - 3
     - above 0
