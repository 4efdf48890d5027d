from dataclasses import replace

from egret.cells.edges import ArcEdge

INV8_RISE = ArcEdge("sg13g2_inv_8", "A", "Y", (), "rise", "negative_unate", None, ("pmos", 1.12e-6, 1.3e-7),
                    ("nmos", 0.74e-6, 1.3e-7), 1, 8, "X1", 17.7e-15, 1, 8)
INV8_FALL = replace(INV8_RISE, edge="fall", on_device=INV8_RISE.off_device, off_device=INV8_RISE.on_device,
                    nearest="X0")
