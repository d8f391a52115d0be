from zunal import channel
from zunal.stack import Diff

# The pull-down is AC + (A + C)(B + Z) + BZ, the shared form with A and C paired,
# and the pull-up (A' + B')(C' + Z')(A'B' + C'Z') is its complement. Both rows
# follow one column order and end on their rails, so the inverter shares the
# rail contact at the right end.
GATES = ["A", "C", "A", "B", "Z", "C", "Z", "B", "ZN"]
N_ROW = ["VGND", Diff("s", contact=False), "ZN", "u", "VGND", "u", "ZN", Diff("t", contact=False), "VGND", "Z"]
P_ROW = ["VPWR", "pa", "pb", Diff("pc", contact=False), "ZN", Diff("pd", contact=False), "pb", "pa", "VPWR", "Z"]

# one spare channel position after the contacts of the second and fourth regions
SPARES = {2: 1, 4: 1}


def layout(rules, template):
    return channel.compose("th23_1", 13, rules, template, GATES, N_ROW, P_ROW, 420, 420,
                           {"A": "input", "B": "input", "C": "input", "Z": "output"}, spares=SPARES)
