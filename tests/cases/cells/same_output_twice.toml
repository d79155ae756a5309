# Small flip-flop whose clock arc measures the rising output edge twice

name = "small_dff"
kind = "ff"

[ff]
variables = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"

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
function = "IQ"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[arc.case]]
output = "rise"
start = "CLK=0 D=1"
edge = "CLK=1"

[[arc.case]]
output = "rise"
start = "CLK=0 D=1"
steps = ["CLK=1", "CLK=0 D=0"]
sides = [[], ["D=1"]]
edge = "CLK=1"

[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
