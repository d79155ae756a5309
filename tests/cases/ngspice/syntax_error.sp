* Resistor with an unknown instance parameter
VA a 0 PWL(0 0 1n 1)
R1 a 0 1k foo=3

.control
set noaskquit
tran 10p 2n
echo LAGWEAR_DONE
.endc
.end
