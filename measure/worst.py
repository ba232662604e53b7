"""The worst of several figures against a limit."""


def margin(value, minimum=None, maximum=None):
    bounds = []
    if minimum is not None:
        bounds.append(value - minimum)
    if maximum is not None:
        bounds.append(maximum - value)
    if not bounds:
        raise ValueError("a limit needs a minimum or a maximum")
    return min(bounds)


def worst(values, minimum=None, maximum=None):
    """The value with the least margin. An empty set raises."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return min(values, key=lambda value: margin(value, minimum, maximum))
