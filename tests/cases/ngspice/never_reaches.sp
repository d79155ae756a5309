* Ramp to 1 V measured at a level of 5 V, which it never reaches
VA a 0 PWL(0 0 1n 1)
R1 a 0 1k

.control
set noaskquit
tran 10p 2n
let m0 = -1e30
meas tran m0 when v(a)=0.5
if m0 = -1e30
  echo LAGWEAR_FAIL p0.half
else
  echo LAGWEAR_VALUE p0.half $&m0
end
let m1 = -1e30
meas tran m1 when v(a)=5
if m1 = -1e30
  echo LAGWEAR_FAIL p0.never
else
  echo LAGWEAR_VALUE p0.never $&m1
end
echo LAGWEAR_DONE
.endc
.end
