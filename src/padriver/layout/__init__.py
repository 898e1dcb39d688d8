"""Layout generators (KLayout + IHP SG13G2 SG13_dev PCells) for the padriver blocks.

`primitives` holds what every block shares (kit loading, layer map, via stacks, MOS rows of
unit devices, guard rings, passives, pins); one module per block builds its cell from the
same parameters as its schematic generator."""
