# ------------------------------------------------------------------
# swap_labels.py   exchanges two pin labels of a built GDS
# ------------------------------------------------------------------
# The build of the swapped-D-and-CLK fault. It touches only text shapes,
# so the cell's geometry stays as the generator drew it.
import sys

import klayout.db as kdb


def swap(path, first, second):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {first: 0, second: 0}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(kdb.Shapes.STexts):
            text = shape.text_string
            if text in found:
                found[text] += 1
                shape.text_string = second if text == first else first
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise SystemExit(f"swap_labels: {path} has no label {', '.join(missing)}")
    layout.write(path)
    return found


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: swap_labels.py GDS FIRST SECOND")
    counts = swap(*sys.argv[1:])
    print(f"swapped {counts[sys.argv[2]]} {sys.argv[2]} and {counts[sys.argv[3]]} {sys.argv[3]} labels in {sys.argv[1]}")
