# Not UTF-8 text
[model]
pmos_reference_shift_v = 0.16
nmos_reference_shift_v = 0.11
reference_years = 10
reference_celsius = 125
activation_ev = 0.58
# ÿþ
