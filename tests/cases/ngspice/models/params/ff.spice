* Fast parameters
.param vth_ff = 0.35
