# Temperature in fractional degrees

[model]
pmos_reference_shift_v = 0.16
nmos_reference_shift_v = 0.11
reference_years = 10
reference_celsius = 125
activation_ev = 0.58

[process]
name = "tt"
vdd = 1.8
temperatures_c = [25, 27.5]

[ages]
fresh = 0
10y = 10

[stress]
default = {pmos = 0.75, nmos = 0.5}

[stress.sky130_fd_sc_hd__dfrtp_4]
D = 0.25
RESET_B = {pmos = 0.0, nmos = 1.0}
