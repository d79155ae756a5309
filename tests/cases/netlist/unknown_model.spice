* Transistor of a 5 V device that no cell of the list uses
.subckt unknown_model A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends unknown_model
