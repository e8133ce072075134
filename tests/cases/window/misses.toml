# Points of the detection window study (python3 -m raft_guard.window) that set no flag where
# the window is meant to catch the edge. Each is a listed miss of tests/test_window.py and
# stays until the flop or its window catches it. arrival_ns is from the rising CLK edge.

# Post-edge edges later than the detector's latency before CW falls.
[[miss]]
corner = "typ"
sense = "rise"
arrival_ns = 0.36
found = "ERR stays low inside the window"

[[miss]]
corner = "typ"
sense = "fall"
arrival_ns = 0.33
found = "ERR stays low inside the window"

[[miss]]
corner = "slow"
sense = "rise"
arrival_ns = 0.56
found = "ERR stays low inside the window"

[[miss]]
corner = "slow"
sense = "fall"
arrival_ns = 0.52
found = "ERR stays low inside the window"

# D at its max_transition (slew_ns, 20 to 80 %), with the edge at tau/2 after the rising CLK
# edge as the post-edge rows place it, and in the band that the master loses at slow.
[[miss]]
corner = "typ"
sense = "rise"
arrival_ns = 0.213
slew_ns = 0.6
found = "ERR stays low inside the window"

[[miss]]
corner = "typ"
sense = "fall"
arrival_ns = 0.213
slew_ns = 0.6
found = "ERR stays low inside the window"

[[miss]]
corner = "slow"
sense = "rise"
arrival_ns = 0.336
slew_ns = 0.6
found = "ERR stays low inside the window"

[[miss]]
corner = "slow"
sense = "fall"
arrival_ns = 0.336
slew_ns = 0.6
found = "ERR stays low inside the window"

[[miss]]
corner = "slow"
sense = "rise"
arrival_ns = -0.635
slew_ns = 0.6
found = "Q keeps the old value and ERR stays low"

# Neighbours that the study flags, so the test above can pass where the flop catches an edge.
[[flagged]]
corner = "slow"
sense = "rise"
arrival_ns = -0.394

[[flagged]]
corner = "slow"
sense = "rise"
arrival_ns = -0.6
slew_ns = 0.6

[[flagged]]
corner = "typ"
sense = "fall"
arrival_ns = 0.2

[[flagged]]
corner = "typ"
sense = "rise"
arrival_ns = 0.0
slew_ns = 0.6

[[flagged]]
corner = "slow"
sense = "fall"
arrival_ns = 0.1
slew_ns = 0.6
