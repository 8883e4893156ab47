# GDS report for the layout tests
import sys

# KLayout's reader is offered only as a Python module, hence Python here.
import klayout.db as db


# Report lines, flattened from the top cell, in um:
#   top NAME
#   layer L/D X1 Y1 X2 Y2
#   polygon L/D X1 Y1 X2 Y2 box|other
#   text L/D STRING X Y
# A merged polygon is marked box when it is a plain rectangle, so that a check can tell a
# bar from the other shapes on its layer.
def report(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%d top cells, expected one" % len(tops))
    top = tops[0]
    lines = ["top %s" % top.name]
    dbu = layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        box = top.dbbox_per_layer(index)
        if not box.empty():
            lines.append("layer %d/%d %.3f %.3f %.3f %.3f"
                         % (info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            pbox = polygon.bbox().to_dtype(dbu)
            lines.append("polygon %d/%d %.3f %.3f %.3f %.3f %s"
                         % (info.layer, info.datatype, pbox.left, pbox.bottom, pbox.right, pbox.top,
                            "box" if polygon.is_box() else "other"))
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                # Label position in the top cell's frame
                text = shape.text.transformed(shapes.trans())
                lines.append("text %d/%d %s %.3f %.3f"
                             % (info.layer, info.datatype, text.string, text.x * dbu, text.y * dbu))
            shapes.next()
    return lines


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: gds_report.py FILE.gds\n")
        return 2
    try:
        lines = report(argv[1])
    except Exception as err:
        sys.stderr.write("gds_report: %s: %s\n" % (argv[1], err))
        return 1
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
