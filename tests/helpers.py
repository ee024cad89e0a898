import numpy as np


def write(path, names, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames (complex: two columns)."""
    header, body = [], []
    for name, values in zip(names, columns):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            body += [values.real, values.imag]
        else:
            header.append(name)
            body.append(values)
    rows = np.column_stack(body)
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
