* Slow-fast parameters, outside the tt reach
.param vth_sf = 0.42
