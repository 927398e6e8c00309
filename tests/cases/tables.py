import numpy as np


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as table:
        table.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in rows:
            table.write("".join(f"{value: .8e} " for value in row) + "\n")
