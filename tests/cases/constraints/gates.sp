* Lesser of D and CLK, and of D and not CLK, each through an RC
* With equal ramps on D and CLK, a late D moves the edge of Q by its lateness.
* N is Q scaled to end 179 mV below VDD, just inside 10% of VDD.
.subckt gate CLK D VGND VPWR Q W N
BAND NQ VGND V=min(V(D), V(CLK))
RQ NQ Q 1k
CQ Q VGND 0.1p
BWINDOW NW VGND V=min(V(D), V(VPWR) - V(CLK))
RW NW W 1k
CW W VGND 0.1p
BNEAR NN VGND V=min(V(D), V(CLK)) * 1.621 / 1.8
RN NN N 1k
CN N VGND 0.1p
.ends
