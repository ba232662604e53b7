import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = 2


class Leaf:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, metal, text, x0, y0, x1, y1):
        shapes = self.top.shapes(self.layout.layer(LAYERS[metal][0], PIN))
        shapes.insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        shapes.insert(pya.DText(text, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def place(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def mos(self, pcell, x, y, w, l, ng=1):
        # x of each source/drain contact column's centre and of each gate's left edge; fingers are w/ng high
        # from y, the contact columns 0.16 um wide
        self.place(pcell, x, y, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        pitch = l + 0.38
        stripes = [x + 0.15 + index * pitch for index in range(ng + 1)]
        gates = [x + 0.34 + index * pitch for index in range(ng)]
        return stripes, gates
