Longest delay, first attempt
============================

The starving PMOS as built, 25.44 um by 1 um in eight fingers.

- With v_pd 0.4 V below VDD at ff_hot the sizer predicts a delay of 224 ns against an off-time
  of 394 ns.
- The extracted delay bench sets v_ctrl in 3 of 3 periods at ff_hot.

The delay_longest row asks v_ctrl to rise in none of the three periods.
