name = "sky130_fd_sc_hd__dlclkp_2"
ports = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"

[[pg_pin]]
name = "VNB"
pg_type = "pwell"

[[pg_pin]]
name = "VPB"
pg_type = "nwell"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"

[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate_clock_pin = true

[[pin]]
name = "GATE"
direction = "input"
clock_gate_enable_pin = true

[[pin]]
name = "GCLK"
direction = "output"
clock_gate_out_pin = true
state_function = "CLK&IQ"

# The latch is transparent while CLK is low and holds GATE through the high phase.
[storage]
group = "latch"
names = ["IQ", "IQ_N"]
enable = "!CLK"
data_in = "GATE"

# CLK TO GCLK
# GCLK follows CLK through the NAND and the output inverter while the latch holds 1. GATE may
# change while CLK is high, which does not reach GCLK until CLK falls.
[[arc]]
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"

[[arc.edge]]
output = "rise"
start = { CLK = 0, GATE = 1 }
measured = "CLK=1"

[[arc.edge]]
output = "fall"
start = { CLK = 0, GATE = 1 }
prepare = ["CLK=1"]
measured = "CLK=0"
sides = [[], ["GATE=0"]]

# PIN CAPACITANCE
[capacitance.CLK]
start = { CLK = 0, GATE = 0 }

[capacitance.GATE]
start = { CLK = 0, GATE = 0 }

# SETUP AND HOLD OF GATE
# Gating on moves GCLK with CLK, so it is a push-out. Gating off keeps GCLK low through the
# high phase, which is a hold-off on GCLK alone, because the latch node follows GATE while
# the latch is open.
[[constraint]]
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"

[[constraint.edge]]
table = "rise_constraint"
criterion = "push_out"
start = { CLK = 0, GATE = 0 }
first = "GATE=1"
second = "CLK=1"
output = "GCLK=1"
timed = "second"

[[constraint.edge]]
table = "fall_constraint"
criterion = "hold_off"
start = { CLK = 0, GATE = 1 }
first = "GATE=0"
second = "CLK=1"
output = "GCLK=0"

# A late rise of GATE must leave GCLK and the stored 0 alone. A late fall of GATE after a
# stored 1 must let GCLK rise with CLK and stay high, the hold test of a flip-flop.
[[constraint]]
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"

[[constraint.edge]]
table = "rise_constraint"
criterion = "hold_off"
start = { CLK = 0, GATE = 0 }
first = "CLK=1"
second = "GATE=1"
output = "GCLK=0"
nodes = ["a_643_307#"]              # latch output, the stored GATE

[[constraint.edge]]
table = "fall_constraint"
criterion = "push_out"
start = { CLK = 0, GATE = 1 }
first = "CLK=1"
second = "GATE=0"
output = "GCLK=1"
timed = "first"

# PULSE WIDTH
# The low phase must be long enough for the open latch to take the GATE that rose while CLK was high.
[[constraint]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"

[[constraint.edge]]
table = "fall_constraint"
criterion = "push_out"
start = { CLK = 0, GATE = 0 }
prepare = ["CLK=1", "GATE=1"]
first = "CLK=0"
second = "CLK=1"
output = "GCLK=1"
timed = "second"

# LEAKAGE STATES
# With CLK low the latch is open and GCLK low; with CLK high GCLK shows the stored GATE.
[[leakage]]
when = "!CLK&!GATE&!GCLK"
start = { CLK = 0, GATE = 0 }

[[leakage]]
when = "!CLK&GATE&!GCLK"
start = { CLK = 0, GATE = 1 }

[[leakage]]
when = "CLK&!GATE&!GCLK"
start = { CLK = 0, GATE = 0 }
prepare = ["CLK=1"]

[[leakage]]
when = "CLK&GATE&GCLK"
start = { CLK = 0, GATE = 1 }
prepare = ["CLK=1"]

[[leakage]]
when = "CLK&GATE&!GCLK"
start = { CLK = 0, GATE = 0 }
prepare = ["CLK=1", "GATE=1"]

[[leakage]]
when = "CLK&!GATE&GCLK"
start = { CLK = 0, GATE = 1 }
prepare = ["CLK=1", "GATE=0"]
