"""HARLO's own placement grid, used on the klayout.db path."""


class PlacementGrid:
    def __init__(self, pitch_x, pitch_y):
        if pitch_x <= 0 or pitch_y <= 0:
            raise ValueError("a placement grid needs positive pitches")
        self.pitch = (int(pitch_x), int(pitch_y))

    def phy(self, mn):
        m, n = mn
        if int(m) != m or int(n) != n:
            raise ValueError(f"grid point {mn!r} is not whole")
        return int(m) * self.pitch[0], int(n) * self.pitch[1]

    def mn(self, xy):
        x, y = xy
        if x % self.pitch[0] or y % self.pitch[1]:
            raise ValueError(f"point {xy!r} is off the placement grid {self.pitch}")
        return x // self.pitch[0], y // self.pitch[1]
