"""Datasheet plot output"""

import io


def pyplot():
    """matplotlib's pyplot drawing off screen, imported only when a plot is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, png):
    """Write the figure as a 64-colour PNG, which keeps a dense line plot near 30 kB instead of 90 kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(png, optimize=True)
