* Q and W tied low, and N ending 181 mV below VDD, just past 10% of VDD
.subckt gate CLK D VGND VPWR Q W N
RQ Q VGND 1k
RW W VGND 1k
BFAR NN VGND V=min(V(D), V(CLK)) * 1.619 / 1.8
RN NN N 1k
CN N VGND 0.1p
.ends
