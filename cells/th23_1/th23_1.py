from zunal import channel
from zunal.stack import Diff

# The pull-down is AC + (A + C)(B + Z) + BZ, the shared form with A and C paired,
# and the pull-up (A' + B')(C' + Z')(A'B' + C'Z') is its complement. Both rows
# follow one column order and end on their rails, so the inverter shares the
# rail contact at the right end.
GATES = ["A", "C", "C", "Z", "B", "A", "Z", "B", "ZN"]
N_ROW = ["VGND", Diff("s", contact=False), "ZN", "u", "VGND", "u", "ZN", Diff("t", contact=False), "VGND", "Z"]
P_ROW = ["VPWR", "pa", "pb", Diff("pd", contact=False), "ZN", Diff("pc", contact=False), "pb", "pa", "VPWR", "Z"]

# The input-gated pfets are widened for the reset delay, and every other pfet
# with them. The composer draws each diffusion region at the height of its
# taller gate, so a narrower gate beside a wider one leaves its field poly
# against the diffusion (poly.4). Above 0.485 um the top poly contact level is
# lost, and from 0.59 um the rail contacts take a second cut, which moves the li
# levels onto the n row.
P_WIDTH = 585

# one spare channel position after the contacts of the second, third, fifth
# and sixth regions
SPARES = {1: 1, 2: 1, 4: 1, 5: 1}


def layout(rules, template):
    return channel.compose("th23_1", 14, rules, template, GATES, N_ROW, P_ROW, 420, P_WIDTH,
                           {"A": "input", "B": "input", "C": "input", "Z": "output"}, spares=SPARES)
