Switch rail, second attempt
===========================

Three diode-connected NMOS of one size in series on the threshold-referenced reference, searched
over lengths of 0.5 um to 8 um and widths of 0.3 um to 32 um.

- The best stack that held the switch stress at every corner gave V_SW of 1.17 V at ff_hot.
- Source of the figures: the sizer (``azuvane size``) over that search.

The bias_switch_rail row asks 1.9 V to 2.3 V.
