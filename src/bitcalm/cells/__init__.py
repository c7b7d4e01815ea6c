from bitcalm.cells import dffcg_1, dfftg_1, einvp_1, mux2_1

DRAWERS = {module.NAME: module.draw for module in (einvp_1, mux2_1, dfftg_1, dffcg_1)}


def draw(name, edges=None, rules=None):
    try:
        return DRAWERS[name](edges, rules)
    except KeyError:
        raise KeyError(f"no layout module for {name}") from None
