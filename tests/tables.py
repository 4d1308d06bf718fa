"""Shared helpers of the post-script tests."""

import numpy as np


def write_table(table, folder, name):
    """Write the columns as ngspice's wrdata does, with vector names, and return the folder."""
    names = list(table)
    rows = np.column_stack([table[column] for column in names])
    with (folder / name).open("w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return folder


def printed_figures(capsys):
    """Collect the 'name = value' lines that a post script printed."""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found
