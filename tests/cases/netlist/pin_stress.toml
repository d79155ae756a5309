# Stress fractions that differ by pin and device type, and a corner above 125 C

[model]
pmos_reference_shift_v = 0.16
nmos_reference_shift_v = 0.11
reference_years = 10
reference_celsius = 125
activation_ev = 0.58

[process]
name = "tt"
vdd = 1.8
temperatures_c = [25, 130]

[ages]
fresh = 0
10y = 10

[stress]
default = {pmos = 0.8, nmos = 0.6}

[stress.sky130_fd_sc_hd__dfrtp_4]
CLK = {pmos = 0.5, nmos = 0.25}
D = 0.3
