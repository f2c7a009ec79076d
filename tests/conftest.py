def printed_figures(text):
    """The "name = number" lines that a measurement script prints."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def write_waveform(path, time, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
