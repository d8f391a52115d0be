from zunal import compose
from zunal.stack import Diff

# The pull-down is A(B + Z) + BZ and the pull-up its mirror. One Euler path of
# both networks and the inverter gives the column order ZN Z B A B Z. The Z
# region is long enough for the inverter's poly contact beside the output, and
# the s region keeps its contact clear of the A contact.
GATES = ["ZN", "Z", "B", "A", "B", "Z"]
LENGTHS = [410, 280, 270, 280, 485, 330, 285]
PLACES = ["left", "centre", "centre", "centre", "right", "centre", "right"]
N_NETS = ["Z", "VGND", "t", "ZN", "s", "VGND", "s"]
P_NETS = ["Z", "VPWR", "tp", "ZN", "sp", "VPWR", "sp"]


def row(nets):
    return [Diff(net, net not in ("t", "tp"), length, place) for net, length, place in zip(nets, LENGTHS, PLACES)]


def layout(rules, template):
    return compose.compose("th22_1", 8, rules, template, GATES, row(N_NETS), row(P_NETS),
                           {"A": "input", "B": "input", "Z": "output"})
