* Each device type of the cells in one stage, at 125 C
{{ models }}
.option scale=1e-6
.temp 125
VDD vdd 0 1.8
VIN in 0 PWL(0 0 1e-10 0 3e-10 1.8)
XP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
XN out in mid 0 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06405 ps=0.725 w=0.42 l=0.15
XS mid vdd 0 0 sky130_fd_pr__special_nfet_01v8 ad=0.0669 pd=0.75 as=0.0711 ps=0.755 w=0.36 l=0.15
CL out 0 2e-15
.control
set noaskquit
set numdgt=12
tran 1e-12 1e-9
let m0 = -1e30
meas tran m0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
let m1 = -1e30
meas tran m1 find i(VDD) at=2e-10
let m2 = -1e30
meas tran m2 find v(mid) at=9e-10
let fall = m0 * 1e12
let supply = m1 * 1e9
let middle = m2 * 1e6
echo LAGWEAR_VALUE fall $&fall
echo LAGWEAR_VALUE supply $&supply
echo LAGWEAR_VALUE middle $&middle
echo LAGWEAR_DONE
.endc
.end
