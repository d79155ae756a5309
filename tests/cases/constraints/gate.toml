# Two-output test cell for the constraint deck

name = "gate"
kind = "ff"

[[pin]]
name = "CLK"
direction = "input"
clock = true
capacitance_state = "D=0"

[[pin]]
name = "D"
direction = "input"
capacitance_state = "CLK=0"

[[pin]]
name = "Q"
direction = "output"
function = "D&CLK"

[[pin]]
name = "W"
direction = "output"
function = "D&!CLK"

[[pin]]
name = "N"
direction = "output"
function = "D&CLK"

# Q rises with the later of D and CLK
[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[constraint.case]]
table = "rise_constraint"
start = "CLK=0 D=0"
edge = "D=1"
related = "CLK=1"
rule = "push_out"
output = "Q"
level = 1

# W stays low where D rises after CLK
[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"

[[constraint.case]]
table = "rise_constraint"
start = "CLK=0 D=0"
edge = "D=1"
related = "CLK=1"
rule = "hold_level"
output = "W"
level = 0

# N ends 179 mV below VDD in gates.sp and 181 mV below in faulty.sp
[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "recovery_rising"

[[constraint.case]]
table = "rise_constraint"
start = "CLK=0 D=0"
edge = "D=1"
related = "CLK=1"
rule = "push_out"
output = "N"
level = 1
