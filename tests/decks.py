# ------------------------------------------------------------------
# decks.py   reading of bench decks for their tests
# ------------------------------------------------------------------

import re


class Deck:
    """The lines of a typed-out bench deck, with the levels its sources may take."""

    def __init__(self, text, levels):
        self.lines = text.splitlines()
        self.levels = levels

    def control(self):
        start, stop = self.lines.index(".control"), self.lines.index(".endc")
        return self.lines[start + 1:stop]

    def element(self, name):
        """The one top-level line of an element."""
        found = [line for line in self.lines[:self.lines.index(".control")]
                 if line.split() and line.split()[0] == name]
        assert len(found) == 1, name
        return found[0]

    def nodes(self, name, part):
        """{terminal: node} of an instance of part."""
        found = self.element(name).split()
        assert found[-1] == part.name, name
        return dict(zip(part.terminals, found[1:-1]))

    def pwl(self, name):
        """[(time in ns, level)] of a source's pwl."""
        body = re.search(r"pwl\(([^)]*)\)", self.element(name))
        assert body, name
        tokens = body.group(1).split()
        assert len(tokens) % 2 == 0, name
        points = []
        for time, level in zip(tokens[0::2], tokens[1::2]):
            assert time.endswith("n"), time
            points.append((float(time[:-1]), self.levels[level]))
        assert [time for time, _ in points] == sorted(time for time, _ in points), name
        return points


def at(points, time):
    """Level of a pwl at a time, held after its last point."""
    for (one, low), (two, high) in zip(points, points[1:]):
        if one <= time <= two:
            return low if two == one else low + (high - low) * (time - one) / (two - one)
    return points[-1][1]
