# Figure report

import sys


def report(name, action, errors):
    """Run action, print its figures as `name = number`, and return the exit status."""
    try:
        figures = action()
    except errors as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    for key, number in figures.items():
        print(f"{key} = {number:.6g}")
    return 0
