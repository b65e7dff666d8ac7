"""Layout edits for the tests"""

from pathlib import Path

import klayout.db as db

from cesprim import grid, tech


def um(value):
    return int(round(value / tech.DBU))


def said(problems, *texts):
    """Whether one problem holds every text"""
    return any(all(text in problem for text in texts) for problem in problems)


def edit(gds, folder, change):
    """Copy of a GDS with change(layout, top) applied"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    change(layout, top)
    path = folder / "edited" / Path(gds).name
    path.parent.mkdir(exist_ok=True)
    layout.write(str(path))
    return path


def drawn(path, boxes):
    """One-cell layout of boxes given per layer in um"""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("synthetic")
    for name, box in boxes:
        left, bottom, right, top_edge = (um(value) for value in box)
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def shapes_of(layout, top, name):
    return db.Region(top.shapes(layout.layer(*tech.LAYERS[name]))).merged()


def replace(layout, top, name, region):
    index = layout.layer(*tech.LAYERS[name])
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def renamed(name):
    """Change that renames the top cell"""
    def change(layout, top):
        print(f"  renaming the top cell to {name}")
        top.name = name
    return change


def built(name, folder):
    """GDS of a grid-named cell drawn fresh into folder"""
    gds = grid.build(name).write(folder)
    print(f"built {name} at {gds}")
    return gds
