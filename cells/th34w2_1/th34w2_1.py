from zunal import channel
from zunal.stack import Diff

# The pull-down is AZ + (B + C + D)(A + Z + BCD) and the pull-up
# (B' + C' + D')(A'Z' + B'C'D')(A' + Z') is its complement. The parallel B, C
# and D sit next to ZN in the pull-down, so that the node y stays off ZN while
# the gate resets. In the order with A and Z the other way round, y loads ZN
# during reset, and Z fell too late at ss_100C_1v60. Both rows follow one
# column order, and the inverter shares the rail contact at the right end.
GATES = ["A", "Z", "Z", "A", "B", "C", "D", "C", "D", "B", "ZN"]
N_ROW = ["VGND", "y", "VGND", Diff("x", contact=False), "ZN", "y", "ZN", "y", Diff("s", contact=False),
         Diff("t", contact=False), "VGND", "Z"]
P_ROW = ["u", Diff("pa", contact=False), "v", "ZN", "v", Diff("pb", contact=False), Diff("pc", contact=False),
         "u", "VPWR", "u", "VPWR", "Z"]

# spare channel positions after the contacts of regions 1 to 4, 7 and 8
SPARES = {1: 1, 2: 1, 3: 2, 4: 2, 7: 4, 8: 2}


def layout(rules, template):
    return channel.compose("th34w2_1", 20, rules, template, GATES, N_ROW, P_ROW, 420, 420,
                           {"A": "input", "B": "input", "C": "input", "D": "input", "Z": "output"},
                           spares=SPARES)
