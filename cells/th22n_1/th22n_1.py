from zunal import compose

ORDER = ("RST", "ZN", "Z", "B", "A", "B", "Z")

# The plan is infeasible at the goal of 8 sites, so one site more is allowed.
MOST_SITES = 9


def layout(rules, template):
    return compose.compose("th22n_1", rules, template, order=ORDER, most=MOST_SITES)
