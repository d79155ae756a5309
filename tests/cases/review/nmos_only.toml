# BTI ageing of sky130_fd_sc_hd at tt, 1.8 V, nMOS stress only

[model]
pmos_reference_shift_v = 0.16
nmos_reference_shift_v = 0.11
reference_years = 10
reference_celsius = 125
activation_ev = 0.58
exponent = 0.16666666666666666   # n = 1/6

[process]
name = "tt"
vdd = 1.8
temperatures_c = [25, 125]

[ages]
fresh = 0
10y = 10

[stress]
default = {nmos = 1, pmos = 0}   # every input stresses only its nMOS devices
