* Small model library for the reach test
.lib tt
.param corner_tt = 1
.include "params/tt.spice"
.lib other.spice ff
.endl tt

.lib ss
.include params/ss.spice
.endl ss
