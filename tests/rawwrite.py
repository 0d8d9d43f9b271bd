"""Writes small ngspice-style raw files for the tests."""

import numpy as np


def write_raw(path, vectors, binary=True, plotname="Transient Analysis", title="test"):
    """vectors: {name: array}, the scale first. Complex arrays make a complex plot."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    lines = [f"Title: {title}", "Date: today", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    kinds = {"time": "time", "frequency": "frequency"}
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack(columns).astype(complex if is_complex else float)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            data = table
            if is_complex:
                data = np.empty((points, 2 * len(names)))
                data[:, 0::2], data[:, 1::2] = table.real, table.imag
            handle.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
        else:
            handle.write(b"Values:\n")
            for index, row in enumerate(table):
                cells = [f"{v.real:.15e},{v.imag:.15e}" if is_complex else f"{v:.15e}" for v in row]
                handle.write((f" {index}\t" + "\n\t".join(cells) + "\n\n").encode())
    return path
