* Slow parameters, outside the tt reach
.param vth_ss = 0.45
