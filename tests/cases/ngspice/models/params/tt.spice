* Typical parameters
.param vth_tt = 0.40
.include "nested/deep.spice"
