from zunal import compose

ORDER = ("ZN", "Z", "B", "A", "B", "Z")

# The plan is infeasible at the goal of 7 sites, so one site more is allowed.
MOST_SITES = 8


def layout(rules, template):
    return compose.compose("th22_1", rules, template, order=ORDER, most=MOST_SITES)
