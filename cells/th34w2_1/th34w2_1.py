from zunal import channel
from zunal.stack import Diff

# The pull-down is (A + Z + BCD)(B + C + D + AZ) and the pull-up
# A'Z'(B' + C' + D') + B'C'D'(A' + Z') is its complement, whose reset path runs
# through four pfets. Both rows follow one column order and end on their rails,
# so the inverter shares the rail contact at the left end.
GATES = ["ZN", "Z", "C", "D", "B", "Z", "A", "B", "D", "C", "A"]
N_ROW = ["Z", "VGND", "y", "ZN", "y", "ZN", Diff("x", contact=False), "y", Diff("t", contact=False),
         Diff("s", contact=False), "VGND", "y"]
P_ROW = ["Z", "VPWR", "u", Diff("pc", contact=False), Diff("pb", contact=False), "ZN",
         Diff("pa", contact=False), "v", "VPWR", "v", "VPWR", "u"]

# spare channel positions after the contacts of regions 1, 4, 7, 8
SPARES = {1: 1, 4: 3, 7: 2, 8: 1}


def layout(rules, template):
    return channel.compose("th34w2_1", 17, rules, template, GATES, N_ROW, P_ROW, 420, 420,
                           {"A": "input", "B": "input", "C": "input", "D": "input", "Z": "output"},
                           spares=SPARES)
