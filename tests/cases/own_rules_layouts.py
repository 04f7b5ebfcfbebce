"""Own rule test layouts"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-line limits as (rule, metal, space, width, run), in um
WIDE_LIMITS = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for level in range(2, 6):
    WIDE_LIMITS += [
        (f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0),
    ]
WIDE_LIMITS.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class Drawing:
    """One top cell, core, on a 1 nm grid, drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tap(self, left, bottom, right, top, tied=True, well=False):
        """P+ Activ with a contact and its Metal1, a substrate tie unless it sits in NWell."""
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if well:
            self.box(NWELL, left - 1, bottom - 1, right + 1, top + 1)
        middle_x, middle_y = snap((left + right) / 2), snap((bottom + top) / 2)
        if tied:
            self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
        self.box(METALS["Metal1"], middle_x - 0.15, middle_y - 0.15, middle_x + 0.15, middle_y + 0.15)

    def n_active(self, left, bottom, right, top, well=False):
        self.box(ACTIV, left, bottom, right, top)
        self.box(NSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if well:
            self.box(NWELL, left - 1, bottom - 1, right + 1, top + 1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def snap(value):
    return round(value / 0.005) * 0.005


def base():
    """A drawing with a lone substrate tie far off, so the layers every core has are there."""
    drawing = Drawing()
    drawing.tap(-200, -200, -199, -199)
    return drawing


# LU.b cases


def tie_beside(distance, both=None):
    """An N+ square whose far side is distance from a tie on its right, and maybe a second tie on its left."""
    drawing = base()
    drawing.n_active(-0.5, 0, 0, 0.5)
    drawing.tap(distance - 0.5, -1, distance, 1.5)
    if both is not None:
        drawing.tap(-both - 0.5, -1, -both, 1.5)
    return drawing


def tie_slanted(distance, degrees):
    """An N+ corner and a tie corner apart by distance along a slant."""
    drawing = base()
    drawing.n_active(-0.2, -0.2, 0, 0)
    x = snap(distance * math.cos(math.radians(degrees)) - 0.2)
    y = snap(distance * math.sin(math.radians(degrees)) - 0.2)
    drawing.tap(x, y, x + 0.5, y + 0.5)
    return drawing


def long_row(ties):
    """A 30 um N+ row with ties at the given ends."""
    drawing = base()
    drawing.n_active(0, 0, 30, 0.5)
    if "left" in ties:
        drawing.tap(-1, 0, -0.5, 0.5)
    if "right" in ties:
        drawing.tap(30.5, 0, 31, 0.5)
    return drawing


def untied_tap():
    drawing = base()
    drawing.n_active(0, 0, 0.5, 0.5)
    drawing.tap(5, 0, 5.5, 0.5, tied=False)
    return drawing


def tap_in_well():
    drawing = base()
    drawing.n_active(0, 0, 0.5, 0.5)
    drawing.tap(5, 0, 5.5, 0.5, well=True)
    return drawing


def n_active_in_well():
    drawing = base()
    drawing.n_active(0, 0, 0.5, 0.5, well=True)
    return drawing


def blocked_n_active():
    """Activ under nSD:block is not N+ Activ."""
    drawing = base()
    drawing.box(ACTIV, 0, 0, 0.5, 0.5)
    drawing.box(NSD_BLOCK, -0.1, -0.1, 0.6, 0.6)
    return drawing


def two_far_areas():
    drawing = base()
    drawing.n_active(0, 0, 0.5, 0.5)
    drawing.n_active(0, 20, 0.5, 20.5)
    drawing.tap(0, 30, 0.5, 30.5)
    drawing.n_active(0, 60, 0.5, 60.5)
    return drawing


# Wide-line cases


def lines(metal, widths, spaces, run, length=None):
    """Vertical lines left to right with the given widths and spaces; each next line is shifted up so that neighbours share a run."""
    drawing = base()
    layer = METALS[metal]
    length = length or run + 5
    left, bottom = 0.0, 0.0
    for index, width in enumerate(widths):
        drawing.box(layer, left, bottom, snap(left + width), bottom + length)
        if index < len(spaces):
            left = snap(left + width + spaces[index])
            bottom = snap(bottom + length - run)
    return drawing


def dumbbell(metal, width, gap, height, neck):
    """Two blocks of one line, width wide and height tall, joined at their feet by a neck across the gap."""
    drawing = base()
    layer = METALS[metal]
    drawing.box(layer, 0, 0, width, height)
    drawing.box(layer, snap(width + gap), 0, snap(2 * width + gap), height)
    drawing.box(layer, width, 0, snap(width + gap), neck)
    return drawing


def spacing_cases(rule, metal, space, width, run):
    """Cases around each limit of one wide-line rule, as (name, drawing, expected counts)."""
    over = snap(width + 0.01)
    narrow = min(width, 2.0) if metal == "TopMetal2" else width / 2
    long_run = snap(run + 0.1)

    # Keep the line between two wide ones and its gaps above the smaller space of the same metal
    gap = snap(0.42 * space)
    sliver = snap(0.1 * space)
    cases = [
        ("space_under", lines(metal, [over, narrow], [space - 0.01], long_run), {rule: 1}),
        ("space_at", lines(metal, [over, narrow], [space], long_run), {}),
        ("space_over", lines(metal, [over, narrow], [space + 0.01], long_run), {}),
        ("width_over", lines(metal, [narrow, over], [space - 0.01], long_run), {rule: 1}),
        ("width_at", lines(metal, [narrow, width], [space - 0.01], long_run), {}),
        ("run_under", lines(metal, [over, narrow], [space - 0.01], snap(run - 0.1)), {}),
        ("both_wide", lines(metal, [over, over], [space - 0.01], long_run), {rule: 1}),
        ("near_far", lines(metal, [narrow, over, narrow], [space - 0.01, space + 0.01], long_run), {rule: 1}),
        ("far_near", lines(metal, [narrow, over, narrow], [space + 0.01, space - 0.01], long_run), {rule: 1}),
        ("two_gaps", lines(metal, [narrow, over, narrow], [space - 0.01, space - 0.02], long_run), {rule: 2}),
        ("through_line", lines(metal, [over, sliver, over], [gap, gap], long_run, length=long_run), {rule: 2}),
        ("short_notch", dumbbell(metal, over, space - 0.01, snap(run - 0.1 + sliver), sliver), {}),
        ("long_notch", dumbbell(metal, over, space - 0.01, snap(long_run + sliver), sliver), {rule: 1}),
    ]
    if metal == "TopMetal2":
        inductor = lines(metal, [over, narrow], [space - 0.01], long_run)
        inductor.box(IND, -1, -1, over + 1, long_run + 6)
        cases.append(("inductor", inductor, {}))
    return cases


def all_cases():
    """Every case as (name, drawing, expected counts by rule); rules not named must count 0."""
    cases = [
        ("lub_tie_19", tie_beside(19), {}),
        ("lub_tie_21", tie_beside(21), {"LU.b": 1}),
        ("lub_tie_20", tie_beside(20), {}),
        ("lub_diagonal_19", tie_slanted(19, 45), {}),
        ("lub_diagonal_21", tie_slanted(21, 45), {"LU.b": 1}),
        ("lub_slant_19", tie_slanted(19, 22.5), {}),
        ("lub_slant_21", tie_slanted(21, 22.5), {"LU.b": 1}),
        ("lub_near_right_far_left", tie_beside(19, both=30), {}),
        ("lub_far_right_near_left", tie_beside(30, both=19), {}),
        ("lub_both_beyond", tie_beside(21, both=22), {"LU.b": 1}),
        ("lub_row_one_tie", long_row(["left"]), {"LU.b": 1}),
        ("lub_row_other_tie", long_row(["right"]), {"LU.b": 1}),
        ("lub_row_two_ties", long_row(["left", "right"]), {}),
        ("lub_untied_tap", untied_tap(), {"LU.b": 1}),
        ("lub_tap_in_well", tap_in_well(), {"LU.b": 1}),
        ("lub_n_active_in_well", n_active_in_well(), {}),
        ("lub_blocked_n_active", blocked_n_active(), {}),
        ("lub_two_far_areas", two_far_areas(), {"LU.b": 2}),
    ]
    for rule, metal, space, width, run in WIDE_LIMITS:
        for name, drawing, expected in spacing_cases(rule, metal, space, width, run):
            cases.append((f"{rule.replace('.', '')}_{name}", drawing, expected))
    return cases


def write_all(folder):
    """Write every case as NAME.gds into folder and return {name: (path, expected)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: (drawing.write(folder / f"{name}.gds"), expected) for name, drawing, expected in all_cases()}


if __name__ == "__main__":
    written = write_all(sys.argv[1] if len(sys.argv) > 1 else ".")
    print(f"own_rules_layouts: wrote {len(written)} layouts")
