import numpy as np


def write(path, vectors, title="test"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.tobytes())
