import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_ascii_raw(path, plotname, vectors, complex_values=False):
    """A raw file in ngspice's ASCII layout, for tests that need one."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test case", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{float(value):.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def write_binary_raw(path, plotname, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: test case", "Date: none", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    head.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], float) for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(head) + "\n").encode() + table.tobytes())
