from bitcalm.cells import einvp_1, mux2_1

DRAWERS = {einvp_1.NAME: einvp_1.draw, mux2_1.NAME: mux2_1.draw}


def draw(name, edges=None, rules=None):
    try:
        return DRAWERS[name](edges, rules)
    except KeyError:
        raise KeyError(f"no layout module for {name}") from None
