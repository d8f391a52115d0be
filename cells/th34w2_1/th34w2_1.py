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

# Every pfet is widened for the reset delay. The composer draws a row at one
# width, since a narrower gate beside a wider region leaves its field poly
# against the diffusion (poly.4). Above 0.485 um the top poly contact level is
# lost, and from 0.59 um the rail contacts take a second cut.
P_WIDTH = 585

# three spare channel positions after the contacts of the fifth, sixth and
# ninth regions
SPARES = {4: 3, 5: 3, 8: 3}


def layout(rules, template):
    return channel.compose("th34w2_1", 19, rules, template, GATES, N_ROW, P_ROW, 420, P_WIDTH,
                           {"A": "input", "B": "input", "C": "input", "D": "input", "Z": "output"},
                           spares=SPARES)
