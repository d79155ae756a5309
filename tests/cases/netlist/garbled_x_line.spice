* Transistor line cut short after its gate
.subckt garbled A Y VGND VNB
X0 Y A VGND
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends garbled
