import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    resistors = (poly + body).merged().interacting(body)
    # the kit's rppd PCell draws EXTBlock 0.18 um around the resistor poly (Rppd.d)
    top.shapes(layout.layer(111, 0)).insert(resistors.sized(round(0.18 / layout.dbu)))
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    main(sys.argv[1])
