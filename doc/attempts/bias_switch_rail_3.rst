Switch rail, third attempt
==========================

Two diode-connected NMOS on the whole threshold-referenced reference: rail_bottom, 0.5 um by
8 um, under V_OFF near its zero temperature point, and rail_top above it, 9.94 um by 1 um when it
was built and 10.1 um by 1 um in two fingers since the filter and preset were added.

- 9.94 um: V_SW at ff_hot 1.816 V predicted, 1.830 V on the schematic and after extraction.
- 10.1 um: 1.814 V predicted, 1.828 V on the schematic and after extraction (``signoff run``
  in the working folder, commit that adds the averaging filter).
- Every other locked corner lies within 1.9 V to 2.3 V, and the oxide's bound holds at all five.

The bias_switch_rail row asks 1.9 V to 2.3 V. The design note's section Switch rail attempts
gives the reasons.
