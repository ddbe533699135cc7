Longest delay, second attempt
=============================

The starving PMOS 2 um long, widened to 58.56 um so that the delay at the middle v_pd point
stays 5.5 ns at tt.

- With v_pd 0.4 V below VDD at ff_hot the sizer predicts 260 ns against an off-time of 394 ns.

The delay_longest row asks v_ctrl to rise in none of the three periods.
