Switch rail, first attempt
==========================

Three diode-connected NMOS of 8.15 um by 1 um in series, fed by half the current of a
beta-multiplier reference, resized for the five locked corners.

- The stack moved 1.0 V between ss_cold and ff_hot.
- Holding the switch stress at every corner gave V_SW of 1.29 V at ff_hot, with V_OFF at 0.75 V.
- Source of the figures: the sizer (``azuvane size``) on that design.

The bias_switch_rail row asks 1.9 V to 2.3 V.
