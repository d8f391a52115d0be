from zunal import channel
from zunal.stack import Diff

# The pull-down is AZ + (A + Z + BCD)(B + C + D), in which the series BCD ends on
# the node y between the two parallel groups, and the pull-up
# A'Z'(B' + C' + D') + (A' + Z')B'C'D' is its complement. Both rows follow one
# column order, and the inverter shares the rail contact at the right end.
GATES = ["B", "C", "D", "B", "C", "D", "Z", "A", "A", "Z", "ZN"]
N_ROW = ["VGND", "y", "VGND", "y", Diff("s", contact=False), Diff("t", contact=False), "ZN", "y", "ZN",
         Diff("x", contact=False), "VGND", "Z"]
P_ROW = ["u", Diff("pb", contact=False), Diff("pc", contact=False), "ZN", "v", "ZN", "v",
         Diff("pa", contact=False), "VPWR", "u", "VPWR", "Z"]

# The router finds no clash-free channel with fewer spares, nor at 17 sites.
SPARES = {1: 1, 3: 1, 4: 1, 5: 1, 6: 1, 9: 3}


def layout(rules, template):
    return channel.compose("th34w2_1", 18, rules, template, GATES, N_ROW, P_ROW, 420, 420,
                           {"A": "input", "B": "input", "C": "input", "D": "input", "Z": "output"},
                           spares=SPARES)
