seed = 3
moves = 200
candidates = 1
routes = 2
timing_nets = ["A"]
links = [["XP1", "XP2"]]

[start]
lower = ["input", "first output"]
upper = ["second output"]

[[block]]
name = "input"
forms = [{nmos = "XN0", pmos = "XP0"}]

[[block]]
name = "first output"
forms = [{nmos = "XN1", pmos = "XP1"}]

[[block]]
name = "second output"
forms = [{nmos = "XN2", pmos = "XP2"}]
