"""Binary raw files in ngspice's layout, for tests."""

import numpy as np


def write_raw(path, names, rows, cut=0, plot="Transient Analysis"):
    head = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    blob = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + blob[:len(blob) - cut])
