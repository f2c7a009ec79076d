def printed_figures(text):
    """The "name = number" lines that a measurement script prints."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
