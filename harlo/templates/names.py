"""Cell-name fragments."""


def length_name(value_um):
    """A length in um as a name fragment: 0.42 -> 0p42, 4 -> 4, 20.5 -> 20p5."""
    text = f"{value_um:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
