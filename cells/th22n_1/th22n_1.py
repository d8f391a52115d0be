from zunal import grid
from zunal.stack import Diff

# The networks of th22_1 drive ZN, and Z = NOR(ZN, RST) takes the place of its
# inverter. One Euler path of both rows gives the column order RST ZN Z B A B Z,
# with the series NOR pfets between Z and VPWR at the left end. The Z region
# after RST is long enough for a free track beside the RST poly contact, and a
# met1 jumper joins the ZN contacts of the two rows where Z and B cross on li.
GATES = ["RST", "ZN", "Z", "B", "A", "B", "Z"]
LENGTHS = [290, 495, 340, 270, 280, 495, 330, 285]
PLACES = ["left", "right", "right", "centre", "centre", "right", "right", "right"]
N_NETS = ["VGND", "Z", "VGND", "t", "ZN", "s", "VGND", "s"]
P_NETS = ["Z", "x", "VPWR", "tp", "ZN", "sp", "VPWR", "sp"]


def row(nets):
    return [Diff(net, net not in ("t", "tp", "x"), length, place) for net, length, place in zip(nets, LENGTHS, PLACES)]


def layout(rules, template):
    return grid.compose("th22n_1", 9, rules, template, GATES, row(N_NETS), row(P_NETS),
                        {"A": "input", "B": "input", "RST": "input", "Z": "output"})
