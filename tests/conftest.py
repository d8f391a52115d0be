import klayout.db as kdb


# conductors joined at their cuts, as Magic extracts them
class Pieces:
    JOINS = {"viali": ("locali", "metal1"), "polycont": ("locali", "poly"),
             "ndiffc": ("locali", "ndiff"), "pdiffc": ("locali", "pdiff")}

    def __init__(self, cell):
        self.polygons = []
        for layer in ("locali", "metal1", "poly", "ndiff", "pdiff"):
            shapes = list(cell.shapes.get(layer, []))
            if layer in ("ndiff", "pdiff"):
                shapes += cell.shapes.get(layer[0] + "diffc", [])
            if layer == "locali":
                shapes += [r for cut in self.JOINS for r in cell.shapes.get(cut, [])]
            if layer == "poly":
                shapes += cell.shapes.get("polycont", [])
            region = kdb.Region([kdb.Box(r.x0, r.y0, r.x1, r.y1) for r in shapes]).merged()
            self.polygons += [(layer, polygon) for polygon in region.each()]
        self.parent = list(range(len(self.polygons)))
        for cut, pair in self.JOINS.items():
            for r in cell.shapes.get(cut, []):
                x, y = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
                ends = [self.find(self.at(layer, x, y)) for layer in pair]
                self.parent[ends[0]] = ends[1]

    def at(self, layer, x, y):
        hits = [i for i, (name, polygon) in enumerate(self.polygons)
                if name == layer and polygon.inside(kdb.Point(x, y))]
        assert len(hits) == 1, f"{layer} at {x} {y}"
        return hits[0]

    def find(self, index):
        while self.parent[index] != index:
            index = self.parent[index]
        return index

    def piece(self, layer, x, y):
        return self.find(self.at(layer, x, y))
