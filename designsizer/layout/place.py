from __future__ import annotations

from pathlib import Path

import klayout.db as db

# Coordinates are in um. Each device cell keeps the origin that Magic gave it, and its terminals are
# found from its own metal, so a re-sized device moves its wires with it.

MET1, MET3, MET4 = (68, 20), (70, 20), (71, 20)
LABEL = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}


GRID_UM = 0.01  # placement grid: a multiple of the kit's 5 nm grid, so every device shape stays on it


def snap(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 3)


class PlaceError(RuntimeError):
    """A device whose terminals cannot be found, or a placement that cannot be made."""


class Canvas:
    """One top cell in a new layout, into which device GDS files are read."""

    def __init__(self, top: str):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)

    def layer(self, ld: tuple[int, int]) -> int:
        return self.ly.layer(*ld)

    def read(self, gds: Path) -> db.Cell:
        """Reads one device GDS; returns its top cell (renamed on a name clash)."""
        before = {c.cell_index() for c in self.ly.each_cell()}
        opts = db.LoadLayoutOptions()
        opts.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        try:
            self.ly.read(str(gds), opts)
        except RuntimeError as err:
            raise PlaceError(f"device layout {gds} cannot be read by KLayout") from err
        new = [self.ly.cell(i) for i in {c.cell_index() for c in self.ly.each_cell()} - before]
        tops = [c for c in new if c.is_top() and c.cell_index() != self.top.cell_index()]
        if len(tops) != 1:
            raise PlaceError(f"{gds} does not hold exactly one top cell")
        return tops[0]

    def place(self, cell: db.Cell, x: float, y: float, rot: float = 0.0, mirror: bool = False) -> db.DCplxTrans:
        """Places a cell at (x, y), snapped to the grid (GRID_UM); returns the transformation."""
        t = db.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))
        return t

    def box(self, ld: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
        self.top.shapes(self.layer(ld)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, ld: tuple[int, int], name: str, box: db.DBox) -> None:
        c = box.center()
        self.top.shapes(self.layer(LABEL[ld])).insert(db.DText(name, db.DTrans(c.x, c.y)))

    def shapes(self, cell: db.Cell, ld: tuple[int, int], t: db.DCplxTrans | None = None) -> list[db.DBox]:
        """Boxes of a layer in a cell and its children, in the top cell's um (after t)."""
        out = []
        li = self.ly.find_layer(*ld)
        if li is None:
            return out
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans()).to_dtype(self.ly.dbu)
            out.append(b.transformed(t) if t is not None else b)
            it.next()
        return out

    def dbbox(self, cell: db.Cell) -> db.DBox:
        return cell.dbbox()

    def write(self, path: Path) -> Path:
        """KLayout streams the GDS into memory and Python writes the file, so that a path that cannot
        be written raises an OSError naming it, not KLayout's bare RuntimeError."""
        path = Path(path)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        data = self.ly.write_bytes(options)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
        return path


def mos_terminals(canvas: Canvas, cell: db.Cell, t: db.DCplxTrans) -> dict[str, db.DBox]:
    """A gencell MOS with gate contacts on both sides of the channel: its four met1 pieces.
    pad0/pad1 are source and drain (lower coordinate along the channel first); gate0/gate1 are the
    gate strips (lower coordinate across the channel first)."""
    m1 = canvas.shapes(cell, MET1, t)
    if len(m1) != 4:
        raise PlaceError(f"{cell.name}: expected 4 met1 pieces (source, drain, two gate strips), found {len(m1)}")
    m1.sort(key=lambda b: b.area())
    pads, strips = m1[:2], m1[2:]
    if pads[1].area() >= strips[0].area():
        raise PlaceError(f"{cell.name}: source and drain pads are not smaller than the gate strips")
    if strips[0].width() > strips[0].height():  # channel along x
        pads.sort(key=lambda b: b.left)
        strips.sort(key=lambda b: b.bottom)
    else:  # channel along y
        pads.sort(key=lambda b: b.bottom)
        strips.sort(key=lambda b: b.left)
    return {"pad0": pads[0], "pad1": pads[1], "gate0": strips[0], "gate1": strips[1]}


def res_terminals(canvas: Canvas, cell: db.Cell, t: db.DCplxTrans) -> dict[str, db.DBox]:
    """A straight gencell poly resistor drawn vertically: its two met1 heads."""
    m1 = sorted(canvas.shapes(cell, MET1, t), key=lambda b: b.bottom)
    if len(m1) != 2:
        raise PlaceError(f"{cell.name}: expected 2 met1 heads, found {len(m1)}")
    return {"bot": m1[0], "top": m1[1]}


def rmos_leg(devices: dict[str, Path], leg: dict, ring_writer, out: Path) -> Path:
    """ds_rmos_leg: the resistor upright on the left; the k MOS devices turned upright in a column on
    its right, from the level of its top head down, chained drain to source in met1, the gate strips
    that face the resistor joined into vctrl; all inside a p+ guard ring at vss.

    ring_writer(w_um, h_um) returns the GDS of a guard ring with that centre-line box."""
    g = float(leg["guard_gap_um"])
    k = int(leg["k"])
    space = 0.5  # met1 clearance used for the jumpers, above the kit's 0.14 um
    cv = Canvas("ds_rmos_leg")
    xr, xm = cv.read(devices["ds_rmos_leg__xr"]), cv.read(devices["ds_rmos_leg__xm"])
    rb = xr.dbbox()
    tr = cv.place(xr, g - rb.left, g - rb.bottom)
    rt = res_terminals(cv, xr, tr)
    up = db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    mb = xm.dbbox().transformed(up)
    x_m = g + rb.width() + 2.0 - mb.left
    pitch = mb.height() + 1.0
    top_y = rt["top"].top - 2 * space - mb.top  # room above the first device for the n1 jumper
    mos = []
    for i in range(k):
        t = cv.place(xm, x_m, top_y - i * pitch, rot=90.0)
        mos.append(mos_terminals(cv, xm, t))
    # n1: up from the first device's upper pad, then left, above its gate strips, to the top head
    p = mos[0]["pad1"]
    cv.box(MET1, p.left, p.bottom, p.right, p.top + 2 * space)
    cv.box(MET1, rt["top"].left, p.top + space, p.right, p.top + 2 * space)
    # n2..: lower pad of device i down to the upper pad of device i+1, between the gate strips
    for i in range(k - 1):
        a, b = mos[i]["pad0"], mos[i + 1]["pad1"]
        cv.box(MET1, a.left, b.bottom, a.right, a.top)
    # vctrl: the gate strips on the resistor's side, joined down the column
    left = [m["gate0"] for m in mos]
    cv.box(MET1, left[0].left, left[-1].bottom, left[0].right, left[0].top)
    content = cv.top.dbbox()
    w, h = content.right + g, content.top + g
    ring = cv.read(ring_writer(w, h))
    cv.place(ring, 0.0, 0.0)
    ring_m1 = cv.shapes(ring, MET1)
    cv.label(MET1, "a", rt["bot"])
    cv.label(MET1, "b", mos[-1]["pad0"])
    cv.label(MET1, "vctrl", left[0])
    cv.label(MET1, "vss", min(ring_m1, key=lambda b: (b.bottom, b.left)))
    return cv.write(out)


def mim_terminals(canvas: Canvas, cell: db.Cell, t: db.DCplxTrans) -> dict[str, db.DBox]:
    """A gencell cap_mim_m3_1: its met3 bottom plate, its met4 top plate and the met4 strip that
    reaches the bottom plate through via3."""
    m3 = canvas.shapes(cell, MET3, t)
    m4 = sorted(canvas.shapes(cell, MET4, t), key=lambda b: b.area())
    if len(m3) != 1 or len(m4) != 2:
        raise PlaceError(f"{cell.name}: expected one met3 plate and two met4 pieces, found {len(m3)}, {len(m4)}")
    return {"bot": m3[0], "strip": m4[0], "top": m4[1]}


def mim_unit(devices: dict[str, Path], out: Path) -> Path:
    cv = Canvas("ds_mim_unit")
    xc = cv.read(devices["ds_mim_unit__xc"])
    t = cv.place(xc, 0.0, 0.0)
    term = mim_terminals(cv, xc, t)
    cv.label(MET4, "top", term["top"])
    cv.label(MET4, "bot", term["strip"])
    return cv.write(out)


def mim_array(devices: dict[str, Path], mim: dict, arr: dict, out: Path) -> Path:
    """ds_mim_array: cols x rows active units inside dummy rings. Unit columns alternate in mirror so
    that the top plates of each pair of active columns face each other (met4 bridges); bottom plates
    are joined in met3; each dummy has its top shorted to its bottom, and the dummies are joined in
    met3 to vss. The vss label goes on the corner dummy, so at least one ring is needed."""
    cols, rows, ring = arr["cols"], arr["rows"], arr["dummy_rings"]
    for key, value in (("cols", cols), ("rows", rows), ("dummy_rings", ring)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PlaceError(f"mim_array {key} = {value!r} is not a count of 1 or more")
    if cols > 2:
        raise PlaceError("more than 2 active columns need top-plate routing in met5, not drawn yet")
    gap = float(mim["gap_um"])
    cv = Canvas("ds_mim_array")
    xc = cv.read(devices["ds_mim_unit__xc"])
    bb = xc.dbbox()
    nx, ny = cols + 2 * ring, rows + 2 * ring
    px, py = bb.width() + gap, bb.height() + gap
    units = {}
    for j in range(nx):
        mirror = (j - ring) % 2 == 0
        for i in range(ny):
            x0, y0 = j * px, i * py
            if mirror:  # a mirror about the y axis, then moved back into the unit's slot
                t = cv.place(xc, x0 + bb.right, y0 - bb.bottom, rot=180.0, mirror=True)
            else:
                t = cv.place(xc, x0 - bb.left, y0 - bb.bottom)
            units[(j, i)] = mim_terminals(cv, xc, t)
    active = {(j, i) for j in range(ring, ring + cols) for i in range(ring, ring + rows)}

    def bridge(layer, a: db.DBox, b: db.DBox, inset: float = 1.0) -> None:
        if abs(a.center().y - b.center().y) < 1e-6:  # side by side
            lo, hi = (a, b) if a.left < b.left else (b, a)
            y0, y1 = max(a.bottom, b.bottom) + inset, min(a.top, b.top) - inset
            cv.box(layer, lo.right - 0.5, y0, hi.left + 0.5, y1)
        else:
            lo, hi = (a, b) if a.bottom < b.bottom else (b, a)
            x0, x1 = max(a.left, b.left) + inset, min(a.right, b.right) - inset
            cv.box(layer, x0, lo.top - 0.5, x1, hi.bottom + 0.5)

    for (j, i), u in units.items():
        for (dj, di) in ((1, 0), (0, 1)):
            v = units.get((j + dj, i + di))
            if v is None:
                continue
            both_active = (j, i) in active and (j + dj, i + di) in active
            both_dummy = (j, i) not in active and (j + dj, i + di) not in active
            if both_active or both_dummy:
                bridge(MET3, u["bot"], v["bot"])
            if both_active and (di == 1 or (j - ring) % 2 == 0):
                bridge(MET4, u["top"], v["top"])
        if (j, i) not in active:
            bridge(MET4, u["top"], u["strip"], inset=2.0)
    first = units[(ring, ring)]
    cv.label(MET4, "top", first["top"])
    cv.label(MET4, "bot", first["strip"])
    cv.label(MET3, "vss", units[(0, 0)]["bot"])
    return cv.write(out)
