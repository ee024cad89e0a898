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


def loop_bits(inputs, a1=0.4, a2=0.25, g=2.4e-3, full_scale=0.3):
    """Bits of a plain second-order loop with the resonator, one a cycle of inputs (V)."""
    y1, y2, bits = 0.0, 0.0, []
    for u in inputs:
        d = 1 if y2 > 0 else 0
        bits.append(d)
        v = full_scale * (2 * d - 1)
        y1, y2 = y1 + a1 * (u - v) - g * y2, y2 + a2 * (y1 - v)
    return np.array(bits, dtype=np.int64)
