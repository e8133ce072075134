clocks = ["CLK"]

[outputs]
Q = {function = "IQ"}

[slews]
CLK = [0.01, 0.1]
D = [0.01, 0.2]

[loads]
Q = [0.001, 0.01]

[windows]
step = 0.5
input = 0.3
Q = [0.4, 20.0]

[ff]
states = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"

[[delay]]
output = "Q"
related = "CLK"
type = "rising_edge"
sense = "non_unate"

[[delay.cases]]
name = "both edges"
start = "CLK=0 D=1"
nets = "S=0"
steps = ["@CLK=1", "CLK=0 D=0 wait=0.6", "@CLK=1"]

[[constraint]]
pin = "D"
related = "CLK"
type = "setup_rising"
test = "delay"
output = "Q"
load = 0.001
points = [[0, 1], [1]]
first = [0.0, 0.4]
width = 0.05
reference = 1.0

[[constraint.cases]]
edge = "rise"
name = "capture 1"
start = "CLK=0 D=0"
nets = "S=0"
steps = ["@CLK=1 ~D=1"]

[[constraint]]
pin = "D"
related = "CLK"
type = "hold_rising"
test = "stands"
output = "Q"
load = 0.001
points = [[0], [0, 1]]
first = [-0.2, 0.2]
width = 0.05

[[constraint.cases]]
edge = "fall"
name = "keep 1"
start = "CLK=0 D=1"
nets = "S=1"
steps = ["@CLK=1 ~D=0"]

[[power.CLK.cases]]
name = "Q low"
start = "CLK=0 D=0"
nets = "S=0"
steps = ["@CLK=1", "@CLK=0"]

[[power.D.cases]]
name = "CLK low"
start = "CLK=0 D=0"
nets = "S=0"
steps = ["@D=1", "@D=0"]

[[leakage]]
inputs = "CLK=0 D=0"
nets = "S=0"

[[leakage]]
inputs = "CLK=1 D=1"
nets = "S=1"
